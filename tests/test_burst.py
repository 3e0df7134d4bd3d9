# ------------------------------------------------------------------
# test_burst.py  burst timing on known waveforms
# ------------------------------------------------------------------

import numpy
import pytest

from measure.burst import analyse
from measure.waveform import MeasureError

ONE = 13e-3


def waveform(on_delay, on_tau, off_delay, off_tau, rest=10e-6):
    """BEN at 5 ns and 45 ns; exponential laser current after delays."""
    time = numpy.arange(0.0, 70e-9, 5e-12)
    enable = numpy.clip((time - 4.95e-9) / 0.1e-9, 0, 1) - numpy.clip((time - 44.95e-9) / 0.1e-9, 0, 1)
    enable = 1.8 * enable
    current = numpy.full_like(time, rest)
    start = 5e-9 + on_delay
    rising = (time >= start) & (time < 45e-9 + off_delay)
    scaled = (time[rising] - start) / on_tau
    current[rising] = ONE + (rest - ONE) * numpy.exp(-scaled)
    stop = 45e-9 + off_delay
    falling = time >= stop
    current[falling] = rest + (ONE - rest) * numpy.exp(-(time[falling] - stop) / off_tau)
    return time, enable, current


def test_exponential_edges_have_known_times():
    on, off, rest = analyse(*waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9))
    assert on == pytest.approx(1e-9 + 0.5e-9 * numpy.log(10), abs=0.02e-9)
    assert off == pytest.approx(0.4e-9 + 0.3e-9 * numpy.log(1 / 0.9), abs=0.02e-9)
    assert rest == pytest.approx(10e-6, rel=1e-3)


def test_on_and_off_are_not_swapped():
    on, off, _ = analyse(*waveform(0.2e-9, 0.1e-9, 2e-9, 1e-9))
    assert on < 0.5e-9
    assert off > 2e-9


def test_off_current_is_taken_twenty_nanoseconds_after_ben():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    late = time >= 64.9e-9
    current[late] = 80e-6
    _, _, rest = analyse(time, enable, current)
    assert rest == pytest.approx(80e-6)


def test_overshoot_above_the_band_ends_the_on_time():
    time, enable, current = waveform(1e-9, 0.1e-9, 0.4e-9, 0.3e-9)
    current[(time >= 6.5e-9) & (time < 9e-9)] = 1.2 * ONE
    on, _, _ = analyse(time, enable, current)
    assert on == pytest.approx(4e-9, abs=0.01e-9)


def test_enable_that_never_falls_fails():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    enable[time > 40e-9] = 1.8
    with pytest.raises(MeasureError):
        analyse(time, enable, current)


def test_short_record_fails():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    keep = time < 60e-9
    with pytest.raises(MeasureError):
        analyse(time[keep], enable[keep], current[keep])


def test_current_that_never_turns_off_fails():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    current[time > 45e-9] = ONE
    with pytest.raises(MeasureError):
        analyse(time, enable, current)
