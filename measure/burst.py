# ------------------------------------------------------------------
# burst.py  burst-enable on and off time, off current
# ------------------------------------------------------------------
"""Print burst.on_ns, burst.off_ns and burst.off_ua from burst.txt of a run.

The one level is the mean laser current over the last 2 ns before BEN
falls. On time ends when the current enters the band within 10% of it
for good; off time ends when the current leaves that band for good.
"""

import numpy

from measure.waveform import MeasureError, crossings, read, run, run_folder, sample

BAND = 0.10
SETTLED_S = 2e-9
OFF_AFTER_S = 20e-9


def analyse(time, enable, current):
    """On time, off time (s) and laser current 20 ns after BEN falls (A)."""
    middle = (enable.min() + enable.max()) / 2
    edges = crossings(time, enable, middle)
    if [sign for _, sign in edges] != [1, -1]:
        raise MeasureError("BEN must rise once and then fall once")
    (rise, _), (fall, _) = edges
    if time[-1] < fall + OFF_AFTER_S:
        raise MeasureError("the record ends before the off current is taken")

    before = (time >= fall - SETTLED_S) & (time < fall)
    one = float(numpy.mean(current[before]))
    if one <= 0:
        raise MeasureError("no laser current flows during the burst")
    inside = numpy.abs(current - one) <= BAND * one

    burst = (time >= rise) & (time < fall)
    if not inside[burst][-1]:
        raise MeasureError("the current is outside its band when BEN falls")
    outside = numpy.nonzero(burst & ~inside)[0]
    if len(outside) == 0:
        raise MeasureError("the current was inside its band before BEN rose")
    last_out = outside[-1]
    on = band_edge(time, current, one, last_out, last_out + 1) - rise

    after = numpy.nonzero((time >= fall) & inside)[0]
    if len(after) == 0 or after[-1] + 1 >= len(time):
        raise MeasureError("the current never leaves its band after BEN falls")
    last_in = after[-1]
    off = band_edge(time, current, one, last_in, last_in + 1) - fall

    return on, off, sample(time, current, fall + OFF_AFTER_S)


def band_edge(time, current, one, first, second):
    """Time between two samples at which the current meets the band."""
    pair = slice(first, second + 1)
    for level in (one * (1 - BAND), one * (1 + BAND)):
        found = crossings(time[pair], current[pair], level)
        if found:
            return found[0][0]
    raise MeasureError("no band crossing between the given samples")


def main():
    table = read(run_folder() / "burst.txt", ["v(ben)", "v(li)"])
    on, off, current = analyse(table["time"], table["v(ben)"], table["v(li)"])
    print(f"on_ns = {on * 1e9:.3f}")
    print(f"off_ns = {off * 1e9:.3f}")
    print(f"off_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    run("burst", main)
