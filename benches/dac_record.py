#!/usr/bin/env python3
# ------------------------------------------------------------------
# dac_record.py  DAC transfer of the output stage, every code
# ------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import apc as bench                                                # noqa: E402
from measure.waveform import MeasureError, run                     # noqa: E402

CODES = range(128)


def linearity(currents):
    """End-point step, INL and DNL of a current per code, in LSB."""
    codes = sorted(currents)
    if codes != list(CODES):
        raise MeasureError(f"the DAC record lacks codes: {sorted(set(CODES) - set(codes))}")
    steps = [currents[code + 1] - currents[code] for code in CODES[:-1]]
    if min(steps) <= 0:
        raise MeasureError("the laser current does not grow at every code step")
    lsb = (currents[127] - currents[0]) / 127
    inl = max(abs(currents[code] - currents[0] - code * lsb) for code in CODES) / lsb
    dnl = max(abs(step / lsb - 1) for step in steps)
    return lsb, inl, dnl


def main():
    env = bench.environment()
    folder = pathlib.Path(env["dir"])
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    currents = bench.laser_currents(env, folder, list(CODES))
    lsb, worst, dnl = linearity(currents)
    with open(folder / "dac.csv", "w") as table:
        table.write("code,laser_ma\n")
        for code in CODES:
            table.write(f"{code},{currents[code] * 1e3:.5f}\n")
    print(f"zero_ma = {currents[0] * 1e3:.4f}")
    print(f"lsb_ua = {lsb * 1e6:.3f}")
    print(f"inl_lsb = {worst:.3f}")
    print(f"dnl_lsb = {dnl:.3f}")


if __name__ == "__main__":
    run("dac_record", main)
