# ------------------------------------------------------------------
# test_thr_search.py  threshold bisection of the thr bench
# ------------------------------------------------------------------
"""Run benches/thr.sp around stand-in blocks whose threshold is known."""

import pytest
from stand_ins import STROBED_LATCH

STAND_INS = """
.param vdd=1.8 vddl=3.3

.subckt ld_bias IBIAS VBD VBP VCAS VBN IBM VH VDD VDDL VSS
Rbias IBIAS VSS 10k
Rmon  IBM   VSS 10k
.ends

* VX - VR = 2 kohm (I_mon - threshold), and the bias nodes that the
* bench checks after its operating point
.subckt mon_fe MON IREF IBM VX VR VDD VSS
Vsense MON   VSS  0.5
Rref   IREF  VSS  1k
Bvx    VX    VSS  V = 1 + 2k * (i(Vsense) - {threshold})
Bvr    VR    VSS  V = 1
Vbias  BIAS  VSS  {bias}
Rvg    VG    BIAS 1k
Ry     Y     BIAS 1k
Rvb    VB    BIAS 1k
Rvgc   VGC   BIAS 1k
Rvcn   VCN   BIAS 1k
Rnb    NB    BIAS 1k
Rvcl   VCL   BIAS 1k
Rgs    GS    BIAS 1k
Rvrt   VRT   BIAS 1k
Rbc0   BC0   BIAS 1k
.ends
"""


@pytest.fixture
def search(tmp_path, stand_in_bench):
    def run(threshold="123u", sign=1, strobe="{vdd}", reference=None, bias="0.7"):
        parameters = f".param threshold={threshold} sign={sign} strobe={strobe} bias={bias}"
        return stand_in_bench(tmp_path, "thr", parameters, STAND_INS + STROBED_LATCH, reference)
    return run


def threshold_of(output):
    for line in output.splitlines():
        if line.startswith("threshold_ua = "):
            return float(line.split("=")[1])
    return None


@pytest.mark.parametrize("known", [104.4, 123.0, 141.7])
def test_finds_a_known_threshold(search, known):
    code, output = search(threshold=f"{known}u")
    assert code == 0, output
    assert threshold_of(output) == pytest.approx(known, abs=0.05)


@pytest.mark.parametrize("reference, known", [("60u", 55.3), ("240u", 262.0)])
def test_bracket_follows_the_reference(search, reference, known):
    code, output = search(threshold=f"{known}u", reference=reference)
    assert code == 0, output
    assert threshold_of(output) == pytest.approx(known, rel=1e-3)


def test_inverted_decision_fails(search):
    code, output = search(sign=-1)
    assert code != 0
    assert threshold_of(output) is None


def test_threshold_outside_the_bracket_fails(search):
    code, output = search(threshold="160u")
    assert code != 0
    assert threshold_of(output) is None


def test_missing_strobes_fail(search):
    code, output = search(strobe="0")
    assert code != 0
    assert threshold_of(output) is None


@pytest.mark.parametrize("bias", ["-0.05", "1.85"])
def test_bias_node_outside_the_rails_fails(search, bias):
    code, output = search(bias=bias)
    assert code != 0
    assert "lies outside the rails" in output
    assert threshold_of(output) is None
