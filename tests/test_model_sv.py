# ------------------------------------------------------------------
# test_model_sv.py  real-number model in Icarus
# ------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import pytest

from measure import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Every pole but one is taken out, the zero level gives no monitor
# current (1 mA pre-bias) and the hold falls at the laser's edge, so each
# response has a closed form.
QUIET = {f"unit_ua_{bit}": 80.0 * (1 << bit) for bit in range(7)}
QUIET.update(prebias_ma=1.0, laser_tau_ps=0.0, mon_tau_ps=0.0, vx_tau_ps=0.0,
             hold_tau_ps=0.0, laser_delay_ps=0.0, monitor_delay_ps=0.0, late_ps=0.0,
             hold_ps=0.0, offset_ua=0.0)
BIT_NS = 0.803858
LAUNCH_NS = 0.1


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model") / "model_tb.vvp")


def run(program, params, **arguments):
    command = ["vvp", "-n", str(program), f"+params={params}"]
    command += [f"+{key}={value}" for key, value in arguments.items()]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def params_file(tmp_path, **changes):
    values = dict(QUIET, **changes)
    path = tmp_path / "test.params"
    model.write_params(path, values, "test")
    return path


def trace(program, params, bits):
    result = run(program, params, mode="trace", code=62, bits=bits)
    assert result.returncode == 0, result.stdout + result.stderr
    launches = {}
    rows = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "launch":
            launches[int(words[1])] = float(words[2])
        elif words[0] == "trace":
            rows.append([float(word) for word in words[1:]])
    return launches, rows


def at(rows, time_ns, column):
    return min(rows, key=lambda row: abs(row[0] - time_ns))[column]


# ------------------------------------------------------------------
# Poles
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, column", [("laser_tau_ps", 1), ("mon_tau_ps", 2),
                                          ("vx_tau_ps", 3), ("hold_tau_ps", 4)])
def test_each_pole_has_its_step_response(program, tmp_path, name, column):
    params = params_file(tmp_path, **{name: 200.0})
    launches, rows = trace(program, params, "0111")
    edge = launches[1]
    low = at(rows, edge - 0.05, column)
    high = at(rows, launches[3] + 0.7, column)
    assert high > low
    for tau_count in (0.5, 1.0, 2.0):
        share = (at(rows, edge + 0.2 * tau_count, column) - low) / (high - low)
        assert share == pytest.approx(1 - math.exp(-tau_count), abs=0.02)


def test_isolated_one_reads_its_known_share(program, tmp_path):
    # With MON alone at 400 ps, the isolated one starts from what two
    # zeros left of the run of seven, rises for one bit and is held at its
    # falling edge, so its threshold is the reference over that share.
    params = params_file(tmp_path, mon_tau_ps=400.0)
    left = math.exp(-2 * BIT_NS / 0.4)
    share = 1 - (1 - left) * math.exp(-BIT_NS / 0.4)
    found = {}
    for read in ("isolated", "run"):
        result = run(program, params, mode="threshold", code=62, read=read)
        assert result.returncode == 0, result.stdout + result.stderr
        found[read] = model.parse_threshold(result.stdout)
    assert found["run"] == pytest.approx(120.0, abs=0.05)
    assert found["isolated"] == pytest.approx(120.0 / share, rel=0.002)


def held_share(tau_ns, ones, hold_ns):
    """Held value of a single pole driven by the threshold pattern,
    relative to its settled one level. ones lists the bits that are one,
    each launched at index * BIT_NS, and the hold comes hold_ns after
    bit 0's launch."""
    level, time = 0.0, 0.0
    edges = sorted({index * BIT_NS for index in range(40)} | {hold_ns})
    for edge in edges:
        if edge > hold_ns:
            break
        target = 1.0 if round(time / BIT_NS) in ones else 0.0
        level = target + (level - target) * math.exp(-(edge - time) / tau_ns)
        time = edge
    return level


PATTERN = set(range(7, 14)) | {16, 19, 20}


@pytest.mark.parametrize("late_ps", [0.0, 250.0])
def test_following_one_holds_late(program, tmp_path, late_ps):
    # A one followed by a one is held on the falling clock edge in the
    # middle of the next bit, late_ps later.
    params = params_file(tmp_path, mon_tau_ps=400.0, late_ps=late_ps)
    result = run(program, params, mode="threshold", code=62, read="follow")
    assert result.returncode == 0, result.stdout + result.stderr
    hold = 19 * BIT_NS + BIT_NS - LAUNCH_NS + BIT_NS / 2 + late_ps / 1000
    share = held_share(0.4, PATTERN, hold)
    assert model.parse_threshold(result.stdout) == pytest.approx(120.0 / share, rel=0.002)


def test_hold_follows_the_laser_delay(program, tmp_path):
    # With the laser started 150 ps after the data, the isolated one is
    # held 150 ps after its data edge and reads as at a zero delay.
    found = {}
    for delay in (0.0, 150.0):
        params = params_file(tmp_path, mon_tau_ps=400.0, laser_delay_ps=delay)
        result = run(program, params, mode="threshold", code=62, read="isolated")
        assert result.returncode == 0, result.stdout + result.stderr
        found[delay] = model.parse_threshold(result.stdout)
    assert found[150.0] == pytest.approx(found[0.0], rel=0.002)


def test_monitor_delay_moves_the_light_and_not_the_hold(program, tmp_path):
    # A monitor delay starts the light later while the hold stays put, so
    # the isolated one reads lower, and as much lower as the same shift of
    # the hold earlier would make it.
    found = {}
    for delay, hold in ((0.0, 0.0), (150.0, 0.0), (0.0, -150.0)):
        params = params_file(tmp_path, mon_tau_ps=400.0, laser_delay_ps=200.0,
                             monitor_delay_ps=delay, hold_ps=hold)
        result = run(program, params, mode="threshold", code=62, read="isolated")
        assert result.returncode == 0, result.stdout + result.stderr
        found[delay, hold] = model.parse_threshold(result.stdout)
    assert found[150.0, 0.0] > found[0.0, 0.0] * 1.02
    assert found[150.0, 0.0] == pytest.approx(found[0.0, -150.0], rel=0.002)


def test_hold_before_its_data_edge_stops_the_model(program, tmp_path):
    params = params_file(tmp_path, laser_delay_ps=20.0, hold_ps=-30.0)
    result = run(program, params, mode="threshold", code=62, read="run")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


# ------------------------------------------------------------------
# Latch offset
# ------------------------------------------------------------------
@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_offset_moves_the_threshold_its_own_way(program, tmp_path, offset):
    params = params_file(tmp_path, offset_ua=offset, mon_tau_ps=80.0)
    result = run(program, params, mode="threshold", code=62, read="run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert model.parse_threshold(result.stdout) == pytest.approx(120.0 + offset, abs=0.05)


# ------------------------------------------------------------------
# Density
# ------------------------------------------------------------------
def settled(program, params, pattern, code):
    result = run(program, params, mode="bursts", code=code, bursts=8, pattern=pattern)
    assert result.returncode == 0, result.stdout + result.stderr
    codes, ones = model.parse_bursts(result.stdout)
    return model.settled_one_ua(codes, ones)


def test_density_of_a_slow_monitor_pole(program, tmp_path):
    # The sparse loop settles where an isolated one reads the reference,
    # 1 / 0.866 of it (15.5%), within a code of 1.92 uA either way.
    params = params_file(tmp_path, mon_tau_ps=400.0)
    share = 1 - math.exp(-BIT_NS / 0.4)
    sparse = settled(program, params, "sparse", 70)
    dense = settled(program, params, "dense", 61)
    assert dense == pytest.approx(120.0, abs=1.92)
    assert model.density_pct(sparse, dense) == pytest.approx((1 / share - 1) * 100, abs=2.0)


def test_density_of_fast_poles_is_within_a_code(program, tmp_path):
    params = params_file(tmp_path, mon_tau_ps=80.0, vx_tau_ps=60.0, hold_tau_ps=60.0,
                         laser_tau_ps=45.0)
    sparse = settled(program, params, "sparse", 60)
    dense = settled(program, params, "dense", 60)
    assert model.density_pct(sparse, dense) < 1.7


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
@pytest.mark.parametrize("case", ["model_missing.params", "model_unknown.params",
                                  "model_garbled.params", "model_twice.params",
                                  "model_negative.params", "model_absent.params"])
def test_bad_parameter_file_stops_the_model(program, case):
    result = run(program, CASES / case, mode="threshold", code=58, read="run")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert "threshold_ua" not in result.stdout


def test_no_parameter_file_stops_the_model(program):
    result = subprocess.run(["vvp", "-n", str(program), "+mode=threshold", "+code=58", "+read=run"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


# ------------------------------------------------------------------
# Fast start, ageing and the alarm
# ------------------------------------------------------------------
FAST_POLES = dict(mon_tau_ps=80.0, vx_tau_ps=60.0, hold_tau_ps=60.0, laser_tau_ps=45.0)


def bursts_of(program, params, **arguments):
    result = run(program, params, mode="bursts", **arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_fast_start_reaches_the_setpoint_in_its_first_burst(program, tmp_path):
    params = params_file(tmp_path, **FAST_POLES)
    setpoint = model.setpoint_code([QUIET[f"unit_ua_{bit}"] for bit in range(7)], 1.0, 120.0)
    for start in (0, 127):
        codes, _ = model.parse_bursts(bursts_of(program, params, code=start, bursts=2,
                                                first=1024, fast=1))
        assert codes[0] == 64
        assert abs(codes[1] - setpoint) <= 1 and abs(codes[2] - setpoint) <= 1


def test_without_fast_the_loaded_code_steps_once(program, tmp_path):
    params = params_file(tmp_path, **FAST_POLES)
    codes, _ = model.parse_bursts(bursts_of(program, params, code=0, bursts=1, first=1024, fast=0))
    assert codes == [0, 1]


def test_slope_falls_to_its_end_value_in_the_last_burst(program, tmp_path):
    params = params_file(tmp_path, **FAST_POLES)
    ones = {}
    for slope in (0.3, 0.15):
        _, ones[slope] = model.parse_bursts(bursts_of(program, params, code=60, bursts=2,
                                                      slope_end=slope))
    assert ones[0.15][0] == pytest.approx(ones[0.3][0])
    assert ones[0.15][1] == pytest.approx(ones[0.3][1] / 2, rel=1e-4)


def test_alarm_asserts_where_its_definition_says(program, tmp_path):
    params = params_file(tmp_path, **FAST_POLES)
    output = bursts_of(program, params, code=59, bursts=12, eol_th=62)
    codes, _ = model.parse_bursts(output)
    alarms = model.parse_alarms(output, 12)
    expected = model.alarm_burst(codes, 62)
    assert expected is not None and expected >= 7
    assert alarms == [0] * expected + [1] * (12 - expected)
