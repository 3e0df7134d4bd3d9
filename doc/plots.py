#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py  datasheet figures from bench waveforms
# ------------------------------------------------------------------
"""Draw the datasheet's figures from the folders of recorded runs.

The figures read the folder that `make test` leaves (build/signoff/rodapc)
and those of `make spread-record` and `make dac-record`.
"""

import glob
import pathlib
import re
import statistics
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot                                      # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import apc, stimulus                                     # noqa: E402
from measure.waveform import MeasureError, read, run                  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "rodapc" / "spec"
RECORD = ROOT / "build" / "signoff" / "spread_record" / "spec"
DAC = ROOT / "build" / "signoff" / "dac_record" / "spec" / "dac"
RUN = SPEC / "apc" / "tt"
REFERENCE_UA = 120
SIZE = {"figsize": (6, 3.4), "dpi": 100}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plot.close(figure)


# ------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------

def closed_loop():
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
    save(figure, "apc_tt.png")


# ------------------------------------------------------------------
# Eye diagrams
# ------------------------------------------------------------------

def eye(corner):
    table = read(SPEC / "eye" / f"{corner}_iref_120" / "eye.txt", ["v(li)"])
    bit = stimulus.BIT_PS * 1e-12
    period = 127 * bit
    first = stimulus.START_PS * 1e-12 + period
    time, current = table["time"], table["v(li)"]
    inside = (time >= first) & (time < first + period)
    if inside.sum() < 1000:
        raise MeasureError(f"eye at {corner}: the second PRBS7 period is missing")
    phase = ((time[inside] - first) % (2 * bit)) / bit
    figure, axes = plot.subplots(**SIZE)
    axes.plot(phase, current[inside] * 1e3, ",", color="C0")
    axes.set_xlabel("time (bits)")
    axes.set_ylabel("laser current (mA)")
    axes.set_title(f"Laser current at {corner}, I_ref = 120 uA, PRBS7, extracted core",
                   fontsize=9)
    save(figure, f"eye_{corner}.png")


# ------------------------------------------------------------------
# Threshold spread
# ------------------------------------------------------------------

def thresholds(folder, pattern):
    values = []
    for log in sorted(glob.glob(str(folder / "thr" / pattern / "run.log"))):
        found = re.findall(r"^threshold_ua = ([-0-9.]+)$", pathlib.Path(log).read_text(), re.M)
        if found:
            values.append(float(found[-1]))
    if len(values) < 2:
        raise MeasureError(f"fewer than two thresholds under {folder}/thr/{pattern}")
    return values


def histogram():
    values = thresholds(SPEC, "tt_sample_*")
    figure, axes = plot.subplots(**SIZE)
    axes.hist(values, bins=12, color="C0", edgecolor="white")
    axes.axvline(REFERENCE_UA, color="C3", linestyle="--", linewidth=1)
    axes.set_xlabel("threshold, equivalent monitor current (uA)")
    axes.set_ylabel("samples")
    axes.set_title(f"Threshold at I_ref = 120 uA, {len(values)} mismatch samples at tt",
                   fontsize=9)
    save(figure, "threshold_histogram.png")


def spread():
    points = [(60, thresholds(RECORD, "tt_iref_60u_sample_*")),
              (120, thresholds(SPEC, "tt_sample_*")),
              (240, thresholds(RECORD, "tt_iref_240u_sample_*"))]
    references = [reference for reference, _ in points]
    shares = [100 * statistics.stdev(values) / statistics.mean(values) for _, values in points]
    figure, axes = plot.subplots(**SIZE)
    axes.plot(references, shares, "o-", color="C0", label="sigma / mean")
    axes.axhline(100 * 0.02667, color="C3", linestyle="--", linewidth=1,
                 label="limit at 120 uA")
    axes.set_xlabel("I_ref (uA)")
    axes.set_ylabel("threshold sigma (% of mean)")
    axes.set_title("Untrimmed set-point spread against the reference, tt", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "spread.png")


# ------------------------------------------------------------------
# DAC transfer
# ------------------------------------------------------------------

def transfer():
    figure, axes = plot.subplots(**SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = DAC / corner / "dac.csv"
        if not path.is_file():
            raise MeasureError(f"{path} is missing: run make dac-record first")
        rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
        axes.plot([int(code) for code, _ in rows], [float(level) for _, level in rows],
                  label=corner)
    axes.set_xlabel("CODE")
    axes.set_ylabel("laser current (mA), PRE 7")
    axes.set_title("DAC transfer, operating points, extracted core", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "dac_transfer.png")


def main():
    closed_loop()
    transfer()
    for corner in ("tt", "ss_cold"):
        eye(corner)
    histogram()
    spread()


if __name__ == "__main__":
    run("plots", main)
