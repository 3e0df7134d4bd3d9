# ------------------------------------------------------------------
# apc.py  closed-loop settling and set-point of the APC
# ------------------------------------------------------------------
"""Bursts to the first step down, and the settled one-level monitor current.

The code is read at the end of every gap, just before the next burst,
where the controller has long finished stepping. The one level of a burst
is the photocurrent in the last bit of every run of at least four ones,
where the laser has settled. It is taken a quarter bit before the data
edge that ends the run, because the turn-off starts moving the laser
current (about 1% up) before the data edge reaches the data plane.
"""

import numpy

from measure import stimulus
from measure.waveform import MeasureError, sample

BIT = stimulus.BIT_PS * 1e-12
START = stimulus.START_PS * 1e-12
LAUNCH = stimulus.LAUNCH_PS * 1e-12
RUN_BITS = 4
ONE_SAMPLE = 0.25            # bits before the data edge that ends a run
CODE_BITS = 7


def burst_bounds(enable):
    """(first, last) bit indices of every burst of an enable bit list."""
    bounds, first = [], None
    for index, bit in enumerate(list(enable) + [0]):
        if bit and first is None:
            first = index
        elif not bit and first is not None:
            bounds.append((first, index))
            first = None
    if not bounds:
        raise MeasureError("the enable pattern has no burst")
    return bounds


def flags(time, levels, at, vdd):
    """Logic levels of some outputs at time at; a level between rails fails."""
    found = []
    for index, level in enumerate(levels):
        value = sample(time, level, at)
        if 0.2 * vdd < value < 0.8 * vdd:
            raise MeasureError(f"output {index} is at {value:.2f} V at {at * 1e9:.1f} ns")
        found.append(int(value > vdd / 2))
    return found


def read_code(time, levels, at, vdd):
    """Code from the seven bit voltages at time at; a bit between rails fails."""
    return sum(bit << weight for weight, bit in enumerate(flags(time, levels, at, vdd)))


def codes(time, levels, enable, vdd):
    """Code before the first burst and after each burst."""
    if len(levels) != CODE_BITS:
        raise MeasureError(f"{len(levels)} code bits, not {CODE_BITS}")
    bounds = burst_bounds(enable)
    readings = [first - 1 for first, _ in bounds] + [len(enable) - 1]
    return [read_code(time, levels, START + index * BIT + LAUNCH, vdd) for index in readings]


def first_step_down(history):
    """Number of the burst after which the code first fell."""
    for burst in range(1, len(history)):
        if history[burst] < history[burst - 1]:
            return burst
    raise MeasureError(f"the code never stepped down: {history}")


def one_levels(time, photocurrent, data, first, last):
    """Photocurrent at the end of every run of RUN_BITS ones in data[first:last]."""
    values, length = [], 0
    for index in range(first, last):
        length = length + 1 if data[index] else 0
        ends = index + 1 == last or not data[index + 1]
        if data[index] and ends and length >= RUN_BITS:
            at = START + (index + 1 - ONE_SAMPLE) * BIT + LAUNCH
            values.append(sample(time, photocurrent, at))
    return values


def analyse(time, levels, photocurrent, data, enable, vdd, reference):
    """Settling in bursts and set-point error in percent of reference."""
    history = codes(time, levels, enable, vdd)
    settled = first_step_down(history)
    bounds = burst_bounds(enable)[settled:]
    if not bounds:
        raise MeasureError("no burst follows the first step down")
    values = []
    for first, last in bounds:
        values += one_levels(time, photocurrent, data, first, last)
    if not values:
        raise MeasureError("no run of ones follows the first step down")
    setpoint = (numpy.mean(values) - reference) / reference * 100
    return settled, float(setpoint), history
