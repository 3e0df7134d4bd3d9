# ------------------------------------------------------------------
# test_reach_search.py  full-scale reach search of the reach bench
# ------------------------------------------------------------------
"""Run benches/reach.sp around stand-in blocks whose reach is known."""

import pytest
from stand_ins import STROBED_LATCH

# The laser model gives 0.08 * 0.3 A/W of (I - 1 mA) as photocurrent.
MONITOR_GAIN = 0.024

STAND_INS = """
.param vdd=1.8 vddl=3.3

.subckt ld_bias IBIAS VBD VBP VCAS VBN IBM VH VDD VDDL VSS
Rbias IBIAS VSS 10k
Rvbd  VBD   VSS 10k
Rvbp  VBP   VSS 10k
Rvcas VCAS  VSS 10k
Rvbn  VBN   VSS 10k
Ribm  IBM   VSS 10k
.ends

.subckt ld_predrv TXD_P TXD_N SWP SWN VBN VH VDD VDDL VSS
Bswp SWP VSS V = V(TXD_P)
Bswn SWN VSS V = V(TXD_N)
Vvh  VH  VSS {vh}
.ends

* The laser current is the modulation plus 0.2 mA a PRE step, so the
* one level shows which PRE the bench applies.
.subckt ld_core OUT SWP SWN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ PRE0 PRE1 PRE2 PRE3 BEN VBD VBP VCAS VDD VDDL VSS
Bsink OUT VSS I = {modulation} + 0.2m * (V(PRE0) + 2 * V(PRE1) + 4 * V(PRE2) + 8 * V(PRE3)) / V(VDD)
.ends

* VX - VR = 2 kohm (I_mon - threshold)
.subckt mon_fe MON IREF IBM VX VR VDD VSS
Vsense MON   VSS  0.5
Rref   IREF  VSS  1k
Bvx    VX    VSS  V = 1 + 2k * (i(Vsense) - {threshold})
Bvr    VR    VSS  V = 1
.ends
"""


@pytest.fixture
def search(tmp_path, stand_in_bench):
    def run(modulation="10m", threshold="240u", sign=1, strobe="{vdd}", vh="1.3", reference=None):
        parameters = (f".param modulation={modulation} threshold={threshold} sign={sign} "
                      f"strobe={strobe} vh={vh}")
        return stand_in_bench(tmp_path, "reach", parameters, STAND_INS + STROBED_LATCH, reference)
    return run


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    return None


def expected_margin(modulation, pre, threshold):
    monitor = MONITOR_GAIN * (modulation + 0.2e-3 * pre - 1e-3)
    return 100 * (monitor / threshold - 1)


@pytest.mark.parametrize("threshold", [250e-6, 240e-6, 222e-6])
def test_finds_a_known_reach(search, threshold):
    code, output = search(threshold=f"{threshold * 1e6:g}u")
    assert code == 0, output
    known = expected_margin(10e-3, 9, threshold)
    assert figure(output, "margin_pct") == pytest.approx(known, abs=0.15)
    assert figure(output, "monitor_ua") == pytest.approx(
        1e6 * MONITOR_GAIN * (10e-3 + 1.8e-3 - 1e-3), rel=1e-4)


@pytest.mark.parametrize("reference, pre", [("240u", 9), ("180u", 8), ("60u", 6)])
def test_pre_follows_the_application_rule(search, reference, pre):
    # One PRE step moves the reach by about 2%, against 0.15% of tolerance.
    threshold = MONITOR_GAIN * (10e-3 + 0.2e-3 * pre - 1e-3) / 1.05
    code, output = search(threshold=f"{threshold * 1e6:.4f}u", reference=reference)
    assert code == 0, output
    assert figure(output, "margin_pct") == pytest.approx(
        expected_margin(10e-3, pre, threshold), abs=0.15)


def test_inverted_decision_fails(search):
    code, output = search(sign=-1)
    assert code != 0
    assert figure(output, "margin_pct") is None


@pytest.mark.parametrize("threshold", ["200u", "300u"])
def test_reach_outside_the_bracket_fails(search, threshold):
    code, output = search(threshold=threshold)
    assert code != 0
    assert "outside the bracket" in output
    assert figure(output, "margin_pct") is None


def test_missing_strobe_fails(search):
    code, output = search(strobe="0")
    assert code != 0
    assert figure(output, "margin_pct") is None


def test_no_one_level_fails(search):
    code, output = search(modulation="-1.5m")
    assert code != 0
    assert figure(output, "margin_pct") is None


@pytest.mark.parametrize("vh", ["-0.05", "1.85"])
def test_node_outside_the_rails_fails(search, vh):
    code, output = search(vh=vh)
    assert code != 0
    assert "lies outside the rails" in output
    assert figure(output, "margin_pct") is None
