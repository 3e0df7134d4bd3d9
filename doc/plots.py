#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py  datasheet figures from bench waveforms
# ------------------------------------------------------------------
"""Draw doc/apc_tt.png from the apc bench's waveforms at tt.

Run `make transmitter` first; the figure reads the run folder it leaves.
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot                                      # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import apc, stimulus                                     # noqa: E402
from measure.waveform import MeasureError, read, run                  # noqa: E402

RUN = ROOT / "build" / "signoff" / "rodapc.sim.apc" / "spec" / "apc" / "tt"
REFERENCE_UA = 120


def main():
    names = [f"v(code{bit})" for bit in range(apc.CODE_BITS)]
    table = read(RUN / "apc.txt", names + ["v(pd)"])
    time_ns = table["time"] * 1e9
    code = sum((table[name] > 0.9) * (1 << bit) for bit, name in enumerate(names))

    # one levels of every burst
    data, enable = stimulus.bursts(stimulus.BURSTS)
    centres, levels = [], []
    for first, last in apc.burst_bounds(enable):
        values = apc.one_levels(table["time"], table["v(pd)"], data, first, last)
        if not values:
            raise MeasureError("a burst has no run of ones")
        centres.append((apc.START + (first + last) / 2 * apc.BIT) * 1e9)
        levels.append(sum(values) / len(values) * 1e6)

    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    upper.plot(time_ns, table["v(pd)"] * 1e6, linewidth=0.4, color="0.6", label="photocurrent")
    upper.plot(centres, levels, "o-", color="C0", label="one level, burst mean")
    upper.axhline(REFERENCE_UA, color="C3", linestyle="--", linewidth=1, label="I_ref")
    upper.set_ylabel("monitor current (uA)")
    upper.set_ylim(0, 160)
    upper.legend(loc="lower right", fontsize=7)
    lower.step(time_ns, code, where="post", color="C2")
    lower.set_ylabel("CODE")
    lower.set_ylim(44, 62)
    lower.set_xlabel("time (ns)")
    figure.suptitle("Closed-loop APC at tt, I_ref = 120 uA, counter loaded four codes low",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "apc_tt.png")


if __name__ == "__main__":
    run("plots", main)
