# ------------------------------------------------------------------
# core.py  worse laser-current edge of the drawn core
# ------------------------------------------------------------------

from measure import eye, stimulus
from measure.waveform import read, run, run_folder


def edges(time, current):
    """Rise, fall and the worse of the two over the second PRBS7 period."""
    bits = stimulus.prbs7(3 * eye.PERIOD_BITS)
    rise, fall, _ = eye.analyse(time, current, bits, eye.PERIOD_BITS, 2 * eye.PERIOD_BITS)
    return rise, fall, max(rise, fall)


def main():
    table = read(run_folder() / "core.txt", ["v(li)"])
    rise, fall, edge = edges(table["time"], table["v(li)"])
    print(f"rise_ps = {rise * 1e12:.2f}")
    print(f"fall_ps = {fall * 1e12:.2f}")
    print(f"edge_ps = {edge * 1e12:.2f}")


if __name__ == "__main__":
    run("core", main)
