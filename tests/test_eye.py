# ------------------------------------------------------------------
# test_eye.py  edge and jitter extraction on known waveforms
# ------------------------------------------------------------------

import numpy
import pytest

from measure import eye, stimulus
from measure.waveform import MeasureError

BIT = stimulus.BIT_PS * 1e-12
START = stimulus.START_PS * 1e-12
LAUNCH = stimulus.LAUNCH_PS * 1e-12
BITS = stimulus.prbs7(3 * 127)


def laser(rise=100e-12, fall=140e-12, delay=150e-12, late_rise=0.0, slow=None,
          zero=1.4e-3, one=6.0e-3, step=1e-12):
    """Piecewise-linear laser current with ramps of known 0-100% length.

    late_rise moves every rising edge later, which is duty-cycle distortion.
    slow = (index, length) gives one edge a ramp of its own.
    """
    time = numpy.arange(0.0, START + len(BITS) * BIT + 2e-9, step)
    current = numpy.full_like(time, one if BITS[0] else zero)
    level = BITS[0]
    for index in range(1, len(BITS)):
        if BITS[index] == level:
            continue
        level = BITS[index]
        ramp = rise if level else fall
        if slow and slow[0] == index:
            ramp = slow[1]
        middle = START + index * BIT + LAUNCH + delay + (late_rise if level else 0.0)
        share = numpy.clip((time - (middle - ramp / 2)) / ramp, 0.0, 1.0)
        after = time >= middle - ramp / 2
        target, origin = (one, zero) if level else (zero, one)
        current[after] = origin + share[after] * (target - origin)
    return time, current


def judge(time, current):
    return eye.analyse(time, current, BITS, 127, 254)


def test_ramps_give_sixty_percent_of_their_length():
    rise, fall, jitter = judge(*laser(rise=100e-12, fall=140e-12))
    assert rise == pytest.approx(60e-12, abs=1.5e-12)
    assert fall == pytest.approx(84e-12, abs=1.5e-12)
    assert jitter == pytest.approx(0.0, abs=1.5e-12)


def test_rise_and_fall_are_not_swapped():
    rise, fall, _ = judge(*laser(rise=160e-12, fall=80e-12))
    assert rise == pytest.approx(96e-12, abs=1.5e-12)
    assert fall == pytest.approx(48e-12, abs=1.5e-12)


def test_duty_cycle_distortion_is_jitter():
    _, _, jitter = judge(*laser(late_rise=25e-12))
    assert jitter == pytest.approx(25e-12, abs=1.5e-12)


@pytest.mark.parametrize("index", [134, 252])
def test_worst_edge_wins_early_or_late(index):
    level = BITS[index]
    assert BITS[index - 1] != level
    rise, fall, _ = judge(*laser(rise=100e-12, fall=100e-12, slow=(index, 200e-12)))
    slow, other = (rise, fall) if level else (fall, rise)
    assert slow == pytest.approx(120e-12, abs=1.5e-12)
    assert other == pytest.approx(60e-12, abs=1.5e-12)


def test_flat_current_fails():
    time = numpy.arange(0.0, 220e-9, 1e-12)
    with pytest.raises(MeasureError):
        judge(time, numpy.full_like(time, 3e-3))


def test_missing_edge_fails():
    time, current = laser()
    middle = START + 200 * BIT
    current[(time > middle) & (time < middle + 6 * BIT)] = 6.0e-3
    with pytest.raises(MeasureError):
        judge(time, current)


def test_short_record_fails():
    time, current = laser()
    keep = time < START + 150 * BIT
    with pytest.raises(MeasureError):
        judge(time[keep], current[keep])
