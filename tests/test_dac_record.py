# ------------------------------------------------------------------
# test_dac_record.py  linearity of the DAC transfer record
# ------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import dac_record                                                   # noqa: E402
from measure.waveform import MeasureError                           # noqa: E402


def straight(lsb=80e-6, zero=1.4e-3):
    return {code: zero + code * lsb for code in range(128)}


def test_straight_line_has_no_error():
    lsb, inl, dnl = dac_record.linearity(straight())
    assert lsb == pytest.approx(80e-6)
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


def test_bowed_transfer_known_inl():
    currents = straight()
    currents[64] += 40e-6
    lsb, inl, dnl = dac_record.linearity(currents)
    assert inl == pytest.approx(0.5, rel=1e-6)
    assert dnl == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("code", [10, 100])
def test_worst_step_found_at_either_end(code):
    currents = straight()
    for later in range(code, 128):
        currents[later] += 40e-6 if later < 127 else 0
    currents[127] = straight()[127]
    _, _, dnl = dac_record.linearity(currents)
    assert dnl == pytest.approx(0.5, rel=0.02)


def test_falling_step_fails():
    currents = straight()
    currents[50] = currents[49] - 1e-6
    with pytest.raises(MeasureError):
        dac_record.linearity(currents)


def test_missing_code_fails():
    currents = straight()
    del currents[77]
    with pytest.raises(MeasureError):
        dac_record.linearity(currents)
