# ------------------------------------------------------------------
# test_waveform.py  wrdata reading and crossings
# ------------------------------------------------------------------

import numpy
import pytest

from measure.waveform import MeasureError, crossings, folded, read

HEADER = " time            v(li)           v(ben)\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, HEADER + " 0 1e-3 0\n 1e-9 2e-3 1.8\n 2e-9 3e-3 1.8\n")
    table = read(path, ["v(ben)", "v(li)"])
    assert list(table["v(li)"]) == [1e-3, 2e-3, 3e-3]
    assert list(table["v(ben)"]) == [0, 1.8, 1.8]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt", ["v(li)"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 0\n 1 1 0\n")
    with pytest.raises(MeasureError):
        read(path, ["v(pd)"])


@pytest.mark.parametrize("row", [" 1e-9 2e-3\n", " 1e-9 2e-3 x\n", " 1e-9 nan 0\n"])
def test_garbled_row_fails(tmp_path, row):
    path = write(tmp_path, HEADER + " 0 1e-3 0\n" + row + " 2e-9 3e-3 0\n")
    with pytest.raises(MeasureError):
        read(path, ["v(li)"])


def test_crossings_interpolate_and_keep_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    value = numpy.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, value, 0.5) == [(0.25, 1), (2.75, -1)]
    assert crossings(time, value, 0.5, -1) == [(2.75, -1)]


def test_folding_wraps_around_the_period_edge():
    phases = folded([0.98, 2.01, 3.03], 1.0, 0.0)
    assert max(phases) - min(phases) == pytest.approx(0.05)
