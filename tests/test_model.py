# ------------------------------------------------------------------
# test_model.py  measurements of the model bench
# ------------------------------------------------------------------

import cmath
import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import model                                          # noqa: E402
from measure.waveform import MeasureError                          # noqa: E402

import model as bench                                              # noqa: E402

CASES = ROOT / "tests" / "cases"


def single_pole(tau_ps, frequency):
    return 1 / (1 + 2j * math.pi * frequency * tau_ps * 1e-12)


# ------------------------------------------------------------------
# Laser, DAC and set-point
# ------------------------------------------------------------------
def test_monitor_current_of_the_specification():
    assert model.monitor_ua(6.0) == pytest.approx(120.0)
    assert model.monitor_ua(11.0) == pytest.approx(240.0)
    assert model.monitor_ua(0.6) == 0.0


def test_dac_units_from_single_bits():
    currents = {0: 1.4e-3}
    currents.update({1 << bit: 1.4e-3 + 80e-6 * (1 << bit) * (1 + 0.01 * bit) for bit in range(7)})
    prebias, units = model.dac_units(currents)
    assert prebias == pytest.approx(1.4)
    assert units[0] == pytest.approx(80.0)
    assert units[6] == pytest.approx(5120 * 1.06)


def test_dac_units_fail_without_a_code():
    currents = {0: 1.4e-3, 1: 1.48e-3, 2: 1.56e-3}
    with pytest.raises(MeasureError):
        model.dac_units(currents)


def test_dac_unit_that_takes_current_away_fails():
    currents = {0: 1.4e-3}
    currents.update({1 << bit: 1.4e-3 + 80e-6 * (1 << bit) for bit in range(7)})
    currents[8] = 1.3e-3
    with pytest.raises(MeasureError):
        model.dac_units(currents)


@pytest.mark.parametrize("reference, code", [(60.0, 27), (120.0, 58), (240.0, 120)])
def test_setpoint_code_of_an_ideal_dac(reference, code):
    units = [80.0 * (1 << bit) for bit in range(7)]
    assert model.setpoint_code(units, 1.4, reference) == code


def test_setpoint_out_of_reach_fails():
    units = [80.0 * (1 << bit) for bit in range(7)]
    with pytest.raises(MeasureError):
        model.setpoint_code(units, 1.4, 400.0)


# ------------------------------------------------------------------
# Poles and edges
# ------------------------------------------------------------------
@pytest.mark.parametrize("tau", [30.0, 60.0, 120.0, 600.0])
def test_pole_of_a_single_pole(tau):
    assert model.pole_ps(300e6, single_pole(tau, 300e6)) == pytest.approx(tau, rel=1e-9)


def test_pole_of_an_inverting_stage():
    assert model.pole_ps(300e6, -single_pole(55.0, 300e6)) == pytest.approx(55.0)


def test_pole_of_two_in_a_chain_is_near_their_sum():
    ratio = single_pole(40.0, 300e6) * single_pole(20.0, 300e6)
    assert model.pole_ps(300e6, ratio) == pytest.approx(60.0, rel=0.01)


@pytest.mark.parametrize("ratio", [1 / single_pole(50.0, 300e6), 0j, complex(math.nan, 0)])
def test_pole_of_a_lead_or_no_transfer_fails(ratio):
    with pytest.raises(MeasureError):
        model.pole_ps(300e6, ratio)


def exponential(tau_ps, start_ps, low, high):
    time = numpy.arange(0, 2000e-12, 1e-12)
    shape = numpy.where(time > start_ps * 1e-12, 1 - numpy.exp(-(time - start_ps * 1e-12) / (tau_ps * 1e-12)), 0)
    return time, low + (high - low) * shape


@pytest.mark.parametrize("low, high", [(1e-3, 6e-3), (6e-3, 1e-3)])
def test_edge_of_a_single_pole(low, high):
    time, value = exponential(50.0, 500.0, low, high)
    times = model.edge(time, value, 400e-12, low, high)
    assert times[1] == pytest.approx(500e-12 + 50e-12 * math.log(2), abs=1e-12)
    assert model.edge_tau_ps(times) == pytest.approx(50.0, rel=0.01)


def test_edge_of_the_wrong_direction_fails():
    time, value = exponential(50.0, 500.0, 1e-3, 6e-3)
    with pytest.raises(MeasureError):
        model.edge(time, value, 400e-12, 6e-3, 1e-3)


def test_edge_before_its_start_is_not_taken():
    time, value = exponential(50.0, 500.0, 1e-3, 6e-3)
    with pytest.raises(MeasureError):
        model.edge(time, value, 1500e-12, 1e-3, 6e-3)


def test_simplify_keeps_the_corners():
    time = numpy.linspace(0, 10, 101)
    value = numpy.interp(time, [0, 3, 4, 10], [0, 0, 1, 1])
    kept_time, kept_value = model.simplify(time, value, 1e-6)
    assert list(kept_time) == [0, 3, 4, 10]
    assert list(kept_value) == [0, 0, 1, 1]


def test_simplify_stays_within_tolerance():
    time, value = exponential(50.0, 500.0, 0.0, 120e-6)
    kept_time, kept_value = model.simplify(time, value, 2e-9)
    assert len(kept_time) < len(time) / 10
    assert numpy.max(numpy.abs(numpy.interp(time, kept_time, kept_value) - value)) <= 2e-9


def test_simplify_of_one_sample_fails():
    with pytest.raises(MeasureError):
        model.simplify([0.0], [1.0], 1e-6)


# ------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------
def test_bisection_finds_known_thresholds_in_either_order():
    known = [121.3, 118.6]
    brackets = [model.Bracket(100.0, 140.0) for _ in known]
    found = model.bisect(lambda middles: [m > k for m, k in zip(middles, known)], brackets, 12)
    assert found == pytest.approx(known, abs=0.01)

    brackets = [model.Bracket(100.0, 140.0) for _ in known]
    found = model.bisect(lambda middles: [m > k for m, k in zip(middles, known[::-1])], brackets, 12)
    assert found == pytest.approx(known[::-1], abs=0.01)


def test_bisection_with_an_inverted_decision_fails():
    with pytest.raises(MeasureError):
        model.bisect(lambda middles: [m < 121.3 for m in middles], [model.Bracket(100.0, 140.0)], 8)


def test_bisection_outside_the_bracket_fails():
    with pytest.raises(MeasureError):
        model.bisect(lambda middles: [m > 150.0 for m in middles], [model.Bracket(100.0, 140.0)], 8)


def test_bisection_with_missing_decisions_fails():
    with pytest.raises(MeasureError):
        model.bisect(lambda middles: [True], [model.Bracket(1, 2), model.Bracket(1, 2)], 3)


# ------------------------------------------------------------------
# Model records and figures
# ------------------------------------------------------------------
BURSTS = """code 0 54
one 0 113.28
code 1 55
one 1 115.20
code 2 56
one 2 117.12
code 3 55
one 3 115.20
code 4 56
one 4 117.12
code 5 55
one 5 115.20
code 6 56
"""


def test_bursts_are_read():
    codes, ones = model.parse_bursts(BURSTS)
    assert codes == [54, 55, 56, 55, 56, 55, 56]
    assert ones[2] == pytest.approx(117.12)


@pytest.mark.parametrize("text", [BURSTS.replace("one 3 115.20", "one 3 many"),
                                  BURSTS.replace("code 6 56\n", ""),
                                  BURSTS.replace("one 1 115.20", "one 1"),
                                  ""])
def test_garbled_bursts_fail(text):
    with pytest.raises(MeasureError):
        model.parse_bursts(text)


def test_settling_and_settled_level():
    codes, ones = model.parse_bursts(BURSTS)
    assert model.settle_bursts(codes) == 3
    assert model.settled_one_ua(codes, ones, least=3) == pytest.approx((115.20 + 117.12 + 115.20) / 3)


def test_settled_level_needs_bursts_after_the_step():
    codes, ones = model.parse_bursts(BURSTS)
    with pytest.raises(MeasureError):
        model.settled_one_ua(codes, ones, least=4)


def test_loop_that_never_steps_down_fails():
    with pytest.raises(MeasureError):
        model.settle_bursts([54, 55, 56, 57, 58])


def test_settled_code_is_the_mean_from_the_first_step_down():
    assert model.settled_code([54, 55, 56, 55, 56, 55, 56]) == pytest.approx(55.5)
    assert model.settled_code([60, 59, 58, 59, 57]) == pytest.approx(58.25)


def test_settled_code_needs_codes_after_the_step():
    with pytest.raises(MeasureError):
        model.settled_code([54, 55, 56, 57, 56])
    with pytest.raises(MeasureError):
        model.settled_code([54, 55, 56, 57, 58])


def test_fast_start_settles_at_the_burst_that_stays_within_one():
    assert model.fast_settle_bursts([64, 57, 56, 57, 56], 56.5) == 1
    assert model.fast_settle_bursts([64, 54, 55, 56, 57], 56.5) == 3
    assert model.fast_settle_bursts([64, 57, 52, 56, 57], 56.5) == 3
    assert model.fast_settle_bursts([64, 52, 57, 56], 56.5) == 2


def test_fast_start_that_ends_away_settles_after_the_run():
    # three bursts, the last two codes away from 56.5 in either direction
    assert model.fast_settle_bursts([64, 57, 56, 54], 56.5) == 4
    assert model.fast_settle_bursts([64, 57, 56, 59], 56.5) == 4
    assert model.fast_setpoint_codes([64, 57, 56, 54], 4, 56.5) == pytest.approx(2.5)
    assert model.fast_setpoint_codes([64, 57, 56, 59], 4, 56.5) == pytest.approx(2.5)


def test_fast_start_with_no_burst_fails():
    with pytest.raises(MeasureError):
        model.fast_settle_bursts([64], 56.5)


def test_fast_setpoint_is_taken_from_the_settling_burst_on():
    assert model.fast_setpoint_codes([64, 54, 57, 56, 57], 2, 55.5) == pytest.approx(1.1666667)
    assert model.fast_setpoint_codes([64, 54, 57, 56, 57], 2, 57.5) == pytest.approx(0.8333333)
    with pytest.raises(MeasureError):
        model.fast_setpoint_codes([64, 57, 56], 4, 56.5)
    with pytest.raises(MeasureError):
        model.fast_setpoint_codes([64, 57, 56], 0, 56.5)


def test_alarm_burst_counts_from_the_burst_after_the_first_step_down():
    codes = [96, 97, 98, 99, 100, 101, 100, 101, 100, 101, 100, 101]
    assert model.alarm_burst(codes, 100) == 9
    assert model.alarm_burst(codes, 101) is None


def test_alarm_burst_restarts_below_the_threshold():
    codes = [103, 102, 101, 100, 99, 100, 101, 100, 101, 100]
    assert model.alarm_burst(codes, 100) == 8
    assert model.alarm_burst(codes, 99) == 4


def test_alarm_burst_at_full_scale_needs_no_step_down():
    assert model.alarm_burst([124, 125, 126, 127, 127, 127, 127, 127], 127) == 6
    assert model.alarm_burst([124, 125, 126, 127, 127, 127, 127], 127) is None


def test_alarms_are_read():
    assert model.parse_alarms("code 0 5\neol 0 0\neol 1 1\neol 2 1\n", 3) == [0, 1, 1]


@pytest.mark.parametrize("text", ["eol 0 0\neol 2 1\n", "eol 0 0\neol 1 x\n", "eol 0 0\neol 1\n", ""])
def test_missing_or_garbled_alarms_fail(text):
    with pytest.raises(MeasureError):
        model.parse_alarms(text, 2)


def test_threshold_is_read():
    assert model.parse_threshold("threshold_ua 120.158\nfinish\n") == pytest.approx(120.158)


@pytest.mark.parametrize("text", ["", "threshold_ua 1\nthreshold_ua 2\n", "threshold_ua nan\n",
                                  "threshold_ua twelve\n"])
def test_missing_or_garbled_threshold_fails(text):
    with pytest.raises(MeasureError):
        model.parse_threshold(text)


def test_density_is_taken_against_the_dense_setpoint():
    assert model.density_pct(125.0, 120.0) == pytest.approx(25 / 6)
    assert model.density_pct(120.0, 125.0) == pytest.approx(4.0)


def test_threshold_error_picks_the_worse_read_in_either_order():
    transistors = {"isolated": 120.0, "run": 119.5}
    assert model.threshold_error_ua({"isolated": 120.6, "run": 119.6}, transistors) == pytest.approx(0.6)
    assert model.threshold_error_ua({"isolated": 120.1, "run": 118.8}, transistors) == pytest.approx(0.7)


def test_threshold_error_of_unlike_reads_fails():
    with pytest.raises(MeasureError):
        model.threshold_error_ua({"isolated": 120.0}, {"isolated": 120.0, "run": 119.5})


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
def test_parameters_round_trip(tmp_path):
    values = model.read_params(ROOT / "model" / "typical.params")
    model.write_params(tmp_path / "copy.params", values, "copy")
    assert model.read_params(tmp_path / "copy.params") == pytest.approx(values)


@pytest.mark.parametrize("case", ["model_missing.params", "model_unknown.params",
                                  "model_garbled.params", "model_twice.params",
                                  "model_negative.params", "model_absent.params"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(MeasureError):
        model.read_params(CASES / case)


# ------------------------------------------------------------------
# Bench readings
# ------------------------------------------------------------------
POLES_LOG = """op vx_minus_vr 0.0014
ac hold {hold.real} {hold.imag}
"""


def poles_log(hold_tau, difference="0.0014"):
    hold = 0.7 * single_pole(hold_tau, bench.AC_HZ)
    return POLES_LOG.format(hold=hold).replace("0.0014", difference)


def test_hold_pole_from_the_ac_run():
    assert bench.poles_from_log(poles_log(55.0))["hold_tau_ps"] == pytest.approx(55.0)


def test_poles_of_a_run_off_its_threshold_fail():
    with pytest.raises(MeasureError):
        bench.poles_from_log(poles_log(60.0, difference="0.3"))


def test_poles_of_a_short_log_fail():
    with pytest.raises(MeasureError):
        bench.poles_from_log(poles_log(60.0).replace("ac hold", "ac held"))


def two_pole_step(tau_ps, delay_ps, rise=True):
    """VX - VR of two equal poles after a delay, from 0.2 V below to 0.01 V."""
    time = numpy.arange(0.0, bench.STEP_S + 1e-9, 1e-12)
    x = numpy.clip((time - bench.STEP_S - delay_ps * 1e-12) / (tau_ps * 1e-12), 0, None)
    left = (1 + x) * numpy.exp(-x)
    low, high = (-0.2, 0.01) if rise else (0.01, -0.2)
    return time, high - (high - low) * left


@pytest.mark.parametrize("tau, delay", [(50.0, 147.0), (80.0, 30.0)])
def test_step_poles_recover_a_known_chain(tau, delay):
    found = bench.step_poles(*two_pole_step(tau, delay))
    assert found["mon_tau_ps"] == pytest.approx(tau, abs=0.5)
    assert found["vx_tau_ps"] == pytest.approx(tau, abs=0.5)
    assert found["monitor_delay_ps"] == pytest.approx(delay, abs=1.0)


def test_a_falling_step_fails():
    with pytest.raises(MeasureError):
        bench.step_poles(*two_pole_step(50.0, 100.0, rise=False))


def test_a_step_that_never_settles_fails():
    time, difference = two_pole_step(500.0, 100.0)
    with pytest.raises(MeasureError):
        bench.step_poles(time, difference)


def strobe_table(decide_run, decide_isolated, strobe_isolated=True):
    time = numpy.arange(0, 18e-9, 5e-12)
    table = {"time": time}
    for name, bit, decided in (("run", 13, decide_run), ("isolated", 16, decide_isolated)):
        start = bench.clock_edge(bit + 1) + (190e-12 if name == "isolated" else 150e-12)
        held = (time > start) & (time < start + 1.6e-9)
        if name == "isolated" and not strobe_isolated:
            held[:] = False
        table[f"v(track{name})"] = numpy.where(held, 0.0, 1.8)
        table[f"v(dec{name})"] = numpy.where(time > start + 0.5e-9, 1.8 if decided else 0.0, 0.9)
    return table


@pytest.mark.parametrize("run, isolated", [(True, False), (False, True)])
def test_decisions_and_hold_instant(run, isolated):
    found, hold = bench.decisions(strobe_table(run, isolated), 1.8)
    assert found == {"run": run, "isolated": isolated}
    assert hold == pytest.approx(bench.clock_edge(17) + 190e-12, abs=5e-12)


def test_missing_strobe_fails():
    with pytest.raises(MeasureError):
        bench.decisions(strobe_table(True, True, strobe_isolated=False), 1.8)


# ------------------------------------------------------------------
# Static threshold and laser delay
# ------------------------------------------------------------------
def static_table(above, late_ps, clock_stops=False):
    time = numpy.arange(0, 6e-9, 2e-12)
    half = bench.BIT / 2
    phase = numpy.mod(time - bench.clock_edge(0), bench.BIT)
    clock = numpy.where((time > bench.clock_edge(0)) & (phase < half), 1.8, 0.0)
    if clock_stops:
        clock = numpy.where(time > bench.clock_edge(1), 0.0, clock)
    hold = bench.clock_edge(1) + half + late_ps * 1e-12
    track = numpy.where((time > hold) & (time < hold + 3.2e-9), 0.0, 1.8)
    dec = numpy.where(time > hold + 0.5e-9, 1.8 if above else 0.0, 0.9)
    return {"time": time, "v(clk)": clock, "v(track)": track, "v(dec)": dec}


@pytest.mark.parametrize("above, late_ps", [(True, 210.0), (False, 95.0)])
def test_static_decision_and_late_hold(above, late_ps):
    decided, late = bench.static_decision(static_table(above, late_ps), 1.8)
    assert decided == above
    assert late == pytest.approx(late_ps, abs=3)


def test_static_hold_before_the_falling_edge_fails():
    with pytest.raises(MeasureError):
        bench.static_decision(static_table(True, -150.0), 1.8)


def test_static_run_without_a_hold_fails():
    table = static_table(True, 210.0)
    table["v(track)"] = numpy.full_like(table["time"], 1.8)
    with pytest.raises(MeasureError):
        bench.static_decision(table, 1.8)


def test_static_run_without_a_falling_clock_edge_fails():
    table = static_table(True, 210.0, clock_stops=True)
    with pytest.raises(MeasureError):
        bench.static_decision(table, 1.8)


def test_laser_delay_puts_the_pole_on_the_crossing():
    # 81 ps from data to the 50% crossing less ln 2 of a 43 ps pole
    assert model.laser_delay_ps(1.0e-9, 1.081e-9, 43.0) == pytest.approx(81 - 43 * math.log(2))
    assert model.laser_delay_ps(1.0e-9, 1.081e-9, 60.0) == pytest.approx(81 - 60 * math.log(2))


def test_laser_crossing_before_the_data_edge_fails():
    with pytest.raises(MeasureError):
        model.laser_delay_ps(1.081e-9, 1.0e-9, 43.0)


# ------------------------------------------------------------------
# ngspice session and start of a transient
# ------------------------------------------------------------------
RC_DECK = """* session test
Vin  in  0 1
R1   in  out 1k
C1   out 0 1p
.tran 10p 5n
.control
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def test_session_runs_again_after_an_alter(tmp_path):
    with bench.Session(tmp_path, "rc", RC_DECK) as spice:
        levels = []
        for volts in (1.0, 0.4):
            spice.command(f"alter vin dc = {volts}")
            spice.command("run")
            spice.command("wrdata rc.txt v(out)")
            spice.command("destroy all")
            table = bench.read(tmp_path / "rc.txt", ["v(out)"])
            levels.append(table["v(out)"][-1])
    assert levels == pytest.approx([1.0, 0.4], abs=1e-3)


def test_session_error_fails(tmp_path):
    with bench.Session(tmp_path, "rc", RC_DECK) as spice:
        with pytest.raises(MeasureError):
            spice.command("alter nothere dc = 1")


def test_session_that_stops_fails(tmp_path):
    deck = RC_DECK.replace("set wr_vecnames", "set wr_vecnames\nquit 1")
    with pytest.raises(MeasureError):
        with bench.Session(tmp_path, "rc", deck) as spice:
            spice.command("run")


def test_start_between_the_rails_passes_and_outside_fails():
    table = {"v(iref)": numpy.array([0.69, 0.7]), "v(vx)": numpy.array([1.55, 1.5])}
    bench.check_start(table, 1.8, [("iref", "vdd"), ("vx", "vdd")])
    table["v(iref)"][0] = 7837.0
    with pytest.raises(MeasureError):
        bench.check_start(table, 1.8, [("iref", "vdd"), ("vx", "vdd")])
    table["v(iref)"][0] = -0.3
    with pytest.raises(MeasureError):
        bench.check_start(table, 1.8, [("iref", "vdd"), ("vx", "vdd")])
