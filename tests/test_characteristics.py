# ------------------------------------------------------------------
# test_characteristics.py  datasheet table from sign-off figures
# ------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characteristics)

ROW = {"name": "rise", "figure": "eye.rise_ps", "max": 200, "unit": "ps", "about": "rise time"}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_minimum_typical_and_maximum_in_either_order(tmp_path, order):
    records = ["rise,ss_cold,150,ps,x", "rise,tt,120,ps,x", "rise,ff_hot,90,ps,x"]
    found = characteristics.figures(write(tmp_path, [records[i] for i in order]))
    row = cells(characteristics.lines("rodapc", [ROW], found)[0])
    assert row[2:5] == ["90", "120", "150"]
    assert row[7] == "met"


def test_a_corner_over_the_limit_leaves_the_row_open(tmp_path):
    found = characteristics.figures(write(tmp_path, ["rise,tt,120,ps,x", "rise,ss_cold,201,ps,x"]))
    assert cells(characteristics.lines("rodapc", [ROW], found)[0])[7] == "open"


def test_conditions_stay_apart(tmp_path):
    found = characteristics.figures(write(tmp_path, ["rise,tt iref=60u,110,ps,x",
                                                     "rise,tt iref=240u,130,ps,x"]))
    rows = [cells(line) for line in characteristics.lines("rodapc", [ROW], found)]
    assert [(row[0], row[3]) for row in rows] == [("rise (iref=240u)", "130"), ("rise (iref=60u)", "110")]


def test_burst_off_states_the_band_it_leaves(tmp_path):
    lock = next(row for row in characteristics.load(ROOT / "signoff" / "rodapc.toml")
                if row["name"] == "burst_off")
    found = characteristics.figures(write(tmp_path, ["burst_off,ff_hot,0.54,ns,x", "rise,tt,120,ps,x"]))
    lines = characteristics.lines("rodapc", [lock, ROW], found)
    assert "leaves the band within 10% of its one level" in cells(lines[0])[1]
    assert cells(lines[1])[1] == "rise time"


def test_mismatch_samples_share_one_line(tmp_path):
    row = {"name": "reach", "figure": "reach.margin_pct", "min": 1.6, "unit": "%", "about": "reach"}
    records = ["reach,ss_cold sample 2,6.1,%,x", "reach,ss_cold sample 1,9.5,%,x",
               "reach,ss_cold sample 3,1.2,%,x"]
    lines = characteristics.lines("rodapc", [row], characteristics.figures(write(tmp_path, records)))
    assert len(lines) == 1
    assert cells(lines[0])[0] == "reach (3 samples)"
    assert cells(lines[0])[2:5] == ["1.2", "", "9.5"]
    assert cells(lines[0])[7] == "open"


def test_a_row_without_figure_says_so(tmp_path):
    found = characteristics.figures(write(tmp_path, []))
    assert cells(characteristics.lines("rodapc", [ROW], found)[0])[7] == "no figure"


def test_model_rows_name_the_model():
    row = {**ROW, "figure": "model.density_pct"}
    assert characteristics.source("rodapc", row).startswith("model")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.figures(write(tmp_path, ["rise,tt,fast,ps,x"]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.figures(tmp_path / "values.csv")
