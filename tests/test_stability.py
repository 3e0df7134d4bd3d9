# ------------------------------------------------------------------
# test_stability.py  loop breaks and margins of the stability bench
# ------------------------------------------------------------------
"""Cut the loops of mon_fe, and run benches/stability.sp around stand-in
blocks whose loop gain is known."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stability                                                   # noqa: E402
from measure.waveform import MeasureError                          # noqa: E402

# ------------------------------------------------------------------
# Loop breaks
# ------------------------------------------------------------------
CELL = """* cells
.subckt mon_fe MON IREF IBM VX VR VDD VSS
XB1 VG MON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XB2 VG MON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XBR MR MR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XH VSS VG MON VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XM0 VCL GS VRT VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5
XCL VDD VCL VX VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5
.ends mon_fe
.subckt other A B
XB9 A MON B B sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends other
"""


def test_breaks_move_each_group_and_nothing_else():
    text = stability.break_loops(CELL)
    assert "XB1 VG MB VSS VSS" in text and "XB2 VG MB VSS VSS" in text
    assert "XBR MR MR VSS VSS" in text
    assert "XH VSS VH MON VDD" in text
    assert "XM0 VCL GR VRT VSS" in text and "XCL VDD VCL VX VSS" in text
    assert "XB9 A MON B B" in text
    for line in ("Vbst MON MB 0", "Vhold VG VH 0", "Vshift GS GR 0"):
        assert line in text
    assert text.index("Vshift") < text.index(".ends mon_fe")


@pytest.mark.parametrize("broken", [
    CELL.replace("XH VSS VG MON VDD", "XH VSS VX MON VDD"),
    CELL.replace(".subckt mon_fe", ".subckt mon_front"),
    CELL.replace(".ends mon_fe\n", "").replace(".ends other\n", ""),
    CELL.replace("XCL VDD VCL VX VSS", "XCL VDD VCL MB VSS"),
])
def test_a_cell_that_cannot_be_cut_fails(broken):
    with pytest.raises(MeasureError):
        stability.break_loops(broken)


# ------------------------------------------------------------------
# Margins on stand-ins
# ------------------------------------------------------------------
# The booster loop is -10 * gm2 * 1 kohm / ((1 + s 0.1 ns) (1 + s 1.3 ns)),
# with 1 pF of the stand-in and the deck's 0.3 pF on MON. The clamp-bias
# loop has a gain of 0.5 and the hold loop no gain at all.
STAND_INS = """* stand-in blocks
.param vdd=1.8 vddl=3.3
.subckt ld_bias IBIAS VBD VBP VCAS VBN IBM VH VDD VDDL VSS
Rbias IBIAS VSS 10k
Rmon  IBM   VSS 10k
.ends
.subckt mon_latch VX VR TRACK DEC VDD VSS
Rdec DEC VSS 10k
Rq   Q   VSS 10k
Rqb  QB  VSS 10k
.ends
.subckt mon_fe MON IREF IBM VX VR VDD VSS
Vm    BM   VSS 0.7
Vgb   BG   VSS 0.9
Vhb   BH   VSS 0.5
Rm    MON  BM  1k
Cm    MON  VSS 1p
Vbst  MON  MB  0
G1    VG   VSS MB  BM  10m
Rg    VG   BG  1k
Cg    VG   VSS 0.1p
Vhold VG   VH  0
G2    VSS  MON VH  BG  {gm2}
Rs    GS   BH  1k
Vshift GS  GR  0
G3    GS   VSS GR  BH  0.5m
Ex    VX   BH  MON BM  5
Er    VR   BH  MON BM  1
Ri    IREF BH  1k
Ry    Y    BH  1k
Rvb   VB   BH  1k
Rvgc  VGC  BH  1k
Rvcn  VCN  BH  1k
Rnb   NB   BH  1k
Rvcl  VCL  BH  1k
Rvrt  VRT  BH  1k
Rbc   BC0  BH  1k
.ends
"""


def margins(tmp_path, gm2):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "header.spice").write_text(f".param gm2={gm2}\n")
    (tmp_path / "cells.spice").write_text(STAND_INS)
    (tmp_path / "stability.sp").write_text(stability.deck("header.spice", "cells.spice"))
    run = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run.returncode, {name: float(value) for name, value in figures.items()}, run.stdout


@pytest.mark.parametrize("gm2, margin, unity", [("1m", 64.10, 1.023), ("3m", 39.50, 2.169)])
def test_margin_of_a_known_loop(tmp_path, gm2, margin, unity):
    code, figures, output = margins(tmp_path, gm2)
    assert code == 0, output
    assert figures["booster_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["booster_unity_ghz"] == pytest.approx(unity, rel=0.02)
    assert figures["booster_gain_db"] == pytest.approx(20.0 + 20 * (0.4771 if gm2 == "3m" else 0),
                                                      abs=0.1)
    assert figures["clamp_bias_pm_deg"] == 180
    assert figures["clamp_bias_peak_db"] == pytest.approx(-6.02, abs=0.1)


def test_loop_below_unity_prints_its_peak(tmp_path):
    code, figures, output = margins(tmp_path, "0.05m")
    assert code == 0, output
    assert figures["booster_pm_deg"] == 180
    assert figures["booster_peak_db"] == pytest.approx(-6.02, abs=0.1)


def test_kick_and_recovery_follow_the_mon_pole(tmp_path):
    code, figures, output = margins(tmp_path, "1m")
    assert code == 0, output
    assert 0 < figures["kick_vx_ns"] < 2
    assert 0 < figures["recovery_ns"] < 10


def test_a_missing_break_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "header.spice").write_text(".param gm2=1m\n")
    (tmp_path / "cells.spice").write_text(STAND_INS.replace("Vhold VG   VH  0", "Rhold VG VH 1"))
    (tmp_path / "stability.sp").write_text(stability.deck("header.spice", "cells.spice"))
    run = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode != 0
    assert "hold_pm_deg" not in run.stdout
