# ------------------------------------------------------------------
# test_mon_search.py  threshold search of the mon bench
# ------------------------------------------------------------------
"""Run benches/mon.sp around stand-in blocks whose thresholds are known."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# One levels of the stand-in output stages, in photocurrent. The laser
# model gives 0.08 * 0.3 A/W of (I - 1 mA).
ONE_120 = 126.0e-6
ONE_240 = 247.2e-6

STAND_INS = """
.param vdd=1.8 vddl=3.3

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
R1 d s 10k
.ends

.subckt ld_bias IBIAS VBD VBP VCAS VBN IBM VH VDD VDDL VSS
Rbias IBIAS VSS 10k
Rvbd  VBD   VSS 10k
Rvbp  VBP   VSS 10k
Rvcas VCAS  VSS 10k
Rvbn  VBN   VSS 10k
Ribm  IBM   VSS 10k
.ends

.subckt ld_predrv TXD_P TXD_N SWP SWN VBN VH VDD VDDL VSS
Rvh  VH  VSS 10k
Bswp SWP VSS V = V(TXD_P)
Bswn SWN VSS V = V(TXD_N)
.ends

* Laser junction current of 1.4 mA in zeros, and in ones the level that
* gives ONE_120, or ONE_240 when CODE6 is set (code 113).
.subckt ld_core OUT SWP SWN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ PRE0 PRE1 PRE2 PRE3 BEN VBD VBP VCAS VDD VDDL VSS
Bsink OUT VSS I = 0.5 * (1 + tanh((V(BEN) - 0.9) / 0.05))
+ * (1.4m + ((V(CODE6) > 0.9 ? {one240} : {one120}) / 0.024 + 1m - 1.4m)
+ * 0.5 * (1 + tanh((V(SWP) - V(SWN)) / 0.05)))
.ends

* VX - VR = 2 kohm (I_mon - share * I_ref), where the share is the
* copy's known threshold. It depends on the time at which the copy reads:
* a run of seven near 13 ns, an isolated one near 15.6 ns and a one
* followed by a one near 18 ns.
.subckt mon_fe MON IREF IBM VX VR VDD VSS
Vsense MON  VSS 0.5
Rref   IREF VSS {reference_ohm}
Bvx    VX   VSS V = 1 + {transimpedance} * (i(Vsense) - V(IREF) / {reference_ohm}
+ * (time < 14.4n ? {run} : (time < 16.8n ? {isolated} : {follow})))
Bvr    VR   VSS V = 1
.ends

* Tracks while TRACK is high and holds while it is low. DEC compares the
* held pair against an offset, and the copies whose decisions are read
* after 16 ns add an offset of their own.
.subckt mon_latch VX VR TRACK DEC VDD VSS
Ssx    VX  HX  TRACK VSS track
Ssr    VR  HR  TRACK VSS track
Chx    HX  VSS 1p
Chr    HR  VSS 1p
Bdec   DEC VSS V = {sign} * (V(HX) - V(HR) - {offset} - (time > 16n ? {late} : 0)) > 0 ? V(VDD) : 0
.model track sw vt=0.9 vh=0.05 ron=10 roff=1e12
.ends

* TRACK falls about 1.2 ns after reset is released, just before the
* stand-in laser leaves the first strobed bit, and stays low.
.subckt strobe_gen CLK TXD_P TXD_N ARM RST_N TRACK WCLK FIRED VDD VSS
Rd    RST_N RD  1k
Cd    RD    VSS 1.5p
Btrack TRACK VSS V = V(VDD) - {strobe} * 0.5 * (1 + tanh((V(RD) - 0.9) / 0.03))
Rwclk WCLK  VSS 10k
Rfire FIRED VSS 10k
.ends
"""


def search(tmp_path, bench="mon", run=1.0, isolated=1.0, follow=1.0, sign=1, offset=0.0, strobe="{vdd}",
           transimpedance="2k", late=0.0, reference_ohm="1k"):
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = deck.split("\n", 1)
    parameters = (f".param run={run} isolated={isolated} follow={follow} sign={sign} "
                  f"offset={offset} strobe={strobe} one120={ONE_120} one240={ONE_240} "
                  f"transimpedance={transimpedance} late={late} reference_ohm={reference_ohm}\n")
    (tmp_path / "mon.sp").write_text(title + "\n" + parameters + STAND_INS + body)
    result = subprocess.run(["ngspice", "-b", "mon.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.replace("_", "").isalnum():
            try:
                found[name] = float(value)
            except ValueError:
                pass
    return found


# ------------------------------------------------------------------
# Known thresholds
# ------------------------------------------------------------------

@pytest.mark.parametrize("run, isolated, follow", [(1.0, 0.97, 1.02), (0.99, 1.01, 0.95)])
def test_finds_known_thresholds(tmp_path, run, isolated, follow):
    code, output = search(tmp_path, run=run, isolated=isolated, follow=follow)
    assert code == 0, output
    found = figures(output)
    assert found["run7_ua"] == pytest.approx(120 * run, rel=4e-4)
    assert found["iso_ua"] == pytest.approx(120 * isolated, rel=4e-4)
    assert found["one_one_ua"] == pytest.approx(120 * follow, rel=4e-4)
    assert found["density_pct"] == pytest.approx(100 * abs(isolated - run) / run, abs=0.08)
    assert found["follow_pct"] == pytest.approx(100 * abs(follow - run) / run, abs=0.08)


@pytest.mark.parametrize("run, isolated", [(1.0, 0.99), (0.995, 1.005)])
def test_finds_known_thresholds_at_240(tmp_path, run, isolated):
    code, output = search(tmp_path, "mon240", run=run, isolated=isolated)
    assert code == 0, output
    found = figures(output)
    assert found["run7_240_ua"] == pytest.approx(240 * run, rel=4e-4)
    assert found["iso_240_ua"] == pytest.approx(240 * isolated, rel=4e-4)
    assert found["isolated_240_codes"] == pytest.approx(240 * abs(isolated - run) / 1.92, abs=0.1)


def test_latch_offset_is_found(tmp_path):
    # 1 mV at the latch is 0.5 uA, which must show in every threshold
    code, output = search(tmp_path, run=1.0, isolated=0.98, follow=1.0, offset=1e-3)
    assert code == 0, output
    found = figures(output)
    assert found["run7_ua"] == pytest.approx(120 + 0.5, rel=4e-4)
    assert found["iso_ua"] == pytest.approx(120 * 0.98 + 0.5, rel=4e-4)


def test_latches_that_decide_apart(tmp_path):
    # The isolated ones and the ones followed by a one decide 0.5 mV
    # (0.25 uA) above the runs of seven.
    code, output = search(tmp_path, run=1.0, isolated=0.98, follow=1.01, late=0.5e-3)
    assert code == 0, output
    found = figures(output)
    assert found["run7_ua"] == pytest.approx(120, rel=4e-4)
    assert found["iso_ua"] == pytest.approx(120 * 0.98 + 0.25, rel=4e-4)
    assert found["one_one_ua"] == pytest.approx(120 * 1.01 + 0.25, rel=4e-4)


def test_large_error_is_measured(tmp_path):
    code, output = search(tmp_path, isolated=0.95)
    assert code == 0, output
    assert figures(output)["density_pct"] == pytest.approx(5, abs=0.08)


def test_small_isolated_240_error(tmp_path):
    # 0.3 codes either way round must read 0.3
    for isolated in (1 - 0.3 * 1.92 / 240, 1 + 0.3 * 1.92 / 240):
        code, output = search(tmp_path, "mon240", isolated=isolated)
        assert code == 0, output
        assert figures(output)["isolated_240_codes"] == pytest.approx(0.3, abs=0.08)


# ------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------

def test_inverted_decision_fails(tmp_path):
    code, output = search(tmp_path, sign=-1)
    assert code != 0
    assert "density_pct" not in figures(output)


def test_inverted_decision_fails_at_240(tmp_path):
    code, output = search(tmp_path, "mon240", sign=-1)
    assert code != 0
    assert "isolated_240_codes" not in figures(output)


def test_threshold_outside_the_bracket_fails(tmp_path):
    code, output = search(tmp_path, isolated=1.3)
    assert code != 0
    assert "density_pct" not in figures(output)


def test_output_that_ignores_the_photocurrent_fails(tmp_path):
    # An offset keeps the stand-in latch off an exact tie, which would
    # chatter and cost minutes of transient.
    code, output = search(tmp_path, transimpedance="0", offset=1e-3)
    assert code != 0
    assert "density_pct" not in figures(output)


def test_missing_strobes_fail(tmp_path):
    code, output = search(tmp_path, strobe="0")
    assert code != 0
    assert "density_pct" not in figures(output)


def test_missing_strobes_fail_at_240(tmp_path):
    code, output = search(tmp_path, "mon240", strobe="0")
    assert code != 0
    assert "isolated_240_codes" not in figures(output)


def test_operating_point_outside_the_rails_fails(tmp_path):
    # 120 uA into 65 Mohm puts IREF near 7.8 kV, as a false operating
    # point once did.
    for bench, figure in (("mon", "density_pct"), ("mon240", "isolated_240_codes")):
        code, output = search(tmp_path, bench, reference_ohm="65meg")
        assert code != 0
        assert "outside its rails" in output
        assert figure not in figures(output)
