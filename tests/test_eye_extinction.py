# ------------------------------------------------------------------
# test_eye_extinction.py  extinction ratio on known waveforms
# ------------------------------------------------------------------

import math

import numpy
import pytest

from measure import eye, stimulus
from measure.waveform import MeasureError, read

from test_eye import BITS, laser

SLOPE = 0.3
THRESHOLD = 1e-3


def light_of(current):
    return SLOPE * numpy.clip(current - THRESHOLD, 0.0, None)


def ratio(time, current, light):
    return eye.extinction_db(time, current, light, BITS, 127, 254)


def test_known_ratio():
    time, current = laser(zero=1.4e-3, one=6.0e-3)
    expected = 10 * math.log10(5.0 / 0.4)
    assert ratio(time, current, light_of(current)) == pytest.approx(expected, abs=0.01)


def test_ratio_near_ten_decibels():
    time, current = laser(zero=2.0e-3, one=11.0e-3)
    assert ratio(time, current, light_of(current)) == pytest.approx(10.0, abs=0.01)


def test_levels_come_from_the_longest_runs():
    # Light that settles slowly reads its settled ratio only at the ends
    # of the longest runs, and well below it after a single bit.
    time, current = laser(zero=1.4e-3, one=6.0e-3)
    settled = light_of(current)
    step = time[1] - time[0]
    tau = 250e-12
    slow = numpy.empty_like(settled)
    slow[0] = settled[0]
    for index in range(1, len(settled)):
        slow[index] = slow[index - 1] + (settled[index] - slow[index - 1]) * step / tau
    found = ratio(time, current, slow)
    assert found == pytest.approx(10 * math.log10(5.0 / 0.4), abs=0.05)


def test_swapped_one_and_zero_fails():
    time, current = laser(zero=1.4e-3, one=6.0e-3)
    dark_ones = light_of(current.max() + current.min() - current)
    with pytest.raises(MeasureError):
        ratio(time, current, dark_ones)


def test_ratio_is_one_over_zero_not_its_inverse():
    time, current = laser(zero=1.2e-3, one=3.5e-3)
    found = ratio(time, current, light_of(current))
    assert found == pytest.approx(10 * math.log10(2.5 / 0.2), abs=0.01)
    assert found > 0


def test_dark_zero_level_fails():
    time, current = laser(zero=0.8e-3, one=6.0e-3)
    with pytest.raises(MeasureError):
        ratio(time, current, light_of(current))


def test_missing_light_column_fails(tmp_path):
    time, current = laser()
    table = tmp_path / "eye.txt"
    rows = "\n".join(f"{t:.6e} {i:.6e}" for t, i in zip(time[::50], current[::50]))
    table.write_text("time v(li)\n" + rows + "\n")
    with pytest.raises(MeasureError):
        read(table, ["v(li)", eye.LIGHT])


def test_garbled_light_fails(tmp_path):
    time, current = laser()
    light = light_of(current)
    table = tmp_path / "eye.txt"
    rows = [f"{t:.6e} {i:.6e} {p:.6e}" for t, i, p in zip(time[::50], current[::50], light[::50])]
    rows[100] = rows[100].rsplit(" ", 1)[0] + " nan"
    table.write_text(f"time v(li) {eye.LIGHT}\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        read(table, ["v(li)", eye.LIGHT])


def test_short_light_record_fails():
    time, current = laser()
    keep = time < stimulus.START_PS * 1e-12 + 150 * stimulus.BIT_PS * 1e-12
    with pytest.raises(MeasureError):
        ratio(time[keep], current[keep], light_of(current)[keep])
