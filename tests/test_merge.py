# ------------------------------------------------------------------
# test_merge.py  merging of extracted fingers
# ------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

NETLIST = """\
* ld_core, extracted by Magic
.subckt ld_core OUT T VSS
X0 t g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
X1 VSS g t VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.5
X2 t h VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=5 as=1 ps=4 w=7.5 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=500 ps=3000 w=3 l=0.5
X4 t g VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15
X5 dummy VDDL VSS sky130_fd_pr__res_high_po_5p73 l=5.77
C0 t VSS 1.5e-15
.ends ld_core
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def words_to_dict(words):
    return dict(word.split("=") for word in words[6:])


def test_fingers_in_both_orientations_merge():
    merged = devices(merge.merge(NETLIST.splitlines(keepends=True)))
    first = [d for d in merged if d[2] == "g" and words_to_dict(d)["l"] == "0.5"]
    assert len(first) == 1
    parameters = words_to_dict(first[0])
    assert float(parameters["w"]) == pytest.approx(6.0)
    assert parameters["nf"] == "2"
    # VSS sorts first, so it is the drain; each finger's VSS side had 0.435
    assert first[0][1:5] == ["VSS", "g", "t", "VSS"]
    assert float(parameters["ad"]) == pytest.approx(0.87)
    assert float(parameters["as"]) == pytest.approx(1.74)
    assert float(parameters["pd"]) == pytest.approx(6.58)


def test_other_gate_or_length_stays_apart():
    merged = devices(merge.merge(NETLIST.splitlines(keepends=True)))
    assert len(merged) == 3
    lengths = sorted(words_to_dict(d)["l"] for d in merged)
    assert lengths == ["0.15", "0.5", "0.5"]


def test_dummy_dropped_and_others_kept():
    merged = merge.merge(NETLIST.splitlines(keepends=True))
    text = "".join(merged)
    assert "VSS VSS VSS VSS" not in text
    assert "X5 dummy VDDL VSS sky130_fd_pr__res_high_po_5p73 l=5.77" in text
    assert "C0 t VSS 1.5e-15" in text
    assert text.rstrip().endswith(".ends ld_core")


def test_missing_width_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(["X0 t g VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 ad=1\n"])


def test_garbled_parameter_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(["X0 t g VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=one\n"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt ld_core OUT\nC0 OUT 0 1f\n.ends ld_core\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"),
                             str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
