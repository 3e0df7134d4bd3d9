# ------------------------------------------------------------------
# waveform.py  ngspice wrdata tables and level crossings
# ------------------------------------------------------------------

import math
import os
import pathlib
import sys

import numpy


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def run_folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def read(path, columns):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict with "time" and each requested column as numpy arrays.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    result = {"time": time}
    for name in columns:
        result[name] = table[:, names.index(name)]
    return result


def crossings(time, value, level, direction=0):
    """Times at which value crosses level, linearly interpolated.

    direction is +1 for rising, -1 for falling and 0 for both. Returns
    a list of (time, sign) pairs in time order.
    """
    above = value >= level
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        sign = 1 if above[index + 1] else -1
        if direction and sign != direction:
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        fraction = (level - v0) / (v1 - v0) if v1 != v0 else 0.0
        found.append((t0 + fraction * (t1 - t0), sign))
    return found


def sample(time, value, at):
    """Value at time at, linearly interpolated; at must lie in the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the record")
    return float(numpy.interp(at, time, value))


def folded(times, period, origin):
    """Times folded onto one period and centred on their median phase."""
    phases = [math.fmod(t - origin, period) % period for t in times]
    if not phases:
        return []
    angle = math.atan2(sum(math.sin(2 * math.pi * p / period) for p in phases),
                       sum(math.cos(2 * math.pi * p / period) for p in phases))
    centre = angle / (2 * math.pi) * period
    return [((p - centre + period / 2) % period) - period / 2 for p in phases]


def run(name, main):
    """Run a bench's main; a MeasureError fails the run with its message."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
