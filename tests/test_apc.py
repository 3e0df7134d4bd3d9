# ------------------------------------------------------------------
# test_apc.py  closed-loop figures on known waveforms
# ------------------------------------------------------------------

import numpy
import pytest

from measure import apc, stimulus
from measure.waveform import MeasureError

VDD = 1.8
DATA, ENABLE = stimulus.bursts(6, lead_bits=16)
BOUNDS = apc.burst_bounds(ENABLE)


def record(history, one_levels, delay=150e-12, step=20e-12):
    """Code bits that change mid-gap, and a photocurrent that follows the data.

    history[0] is the code before the first burst and history[n] the code
    after burst n; one_levels[n] is the one level during burst n + 1.
    """
    time = numpy.arange(0.0, apc.START + (len(DATA) + 2) * apc.BIT, step)
    code = numpy.full_like(time, history[0], dtype=int)
    current = numpy.zeros_like(time)
    for burst, (first, last) in enumerate(BOUNDS):
        change = apc.START + (last + 8) * apc.BIT
        code[time >= change] = history[burst + 1]
        for index in range(first, last):
            begin = apc.START + index * apc.BIT + apc.LAUNCH + delay
            inside = (time >= begin) & (time < begin + apc.BIT)
            current[inside] = one_levels[burst] if DATA[index] else 5e-6
    levels = [VDD * ((code >> weight) & 1) for weight in range(7)]
    return time, levels, current


def judge(history, one_levels, reference=120e-6):
    time, levels, current = record(history, one_levels)
    return apc.analyse(time, levels, current, DATA, ENABLE, VDD, reference)


def test_first_step_down_after_four_steps_up():
    settled, _, history = judge([54, 55, 56, 57, 58, 57, 58], [110e-6] * 4 + [124e-6] * 2)
    assert history == [54, 55, 56, 57, 58, 57, 58]
    assert settled == 5


def test_setpoint_is_signed_mean_after_the_step():
    _, low, _ = judge([54, 55, 56, 57, 58, 57, 58], [110e-6] * 5 + [114e-6])
    _, high, _ = judge([54, 55, 56, 57, 58, 57, 58], [110e-6] * 5 + [126e-6])
    assert low == pytest.approx(-5.0, abs=0.01)
    assert high == pytest.approx(5.0, abs=0.01)


def test_only_bursts_after_the_step_count():
    _, setpoint, _ = judge([60, 59, 60, 59, 60, 59, 60], [200e-6] + [120e-6] * 5)
    assert setpoint == pytest.approx(0.0, abs=0.01)


def test_high_bit_weights_are_read():
    settled, _, history = judge([64, 65, 64, 65, 64, 65, 64], [120e-6] * 6)
    assert history[:2] == [64, 65]
    assert settled == 2


def test_code_that_never_steps_down_fails():
    with pytest.raises(MeasureError):
        judge([54, 55, 56, 57, 58, 59, 60], [110e-6] * 6)


def test_code_bit_between_rails_fails():
    time, levels, current = record([54, 55, 56, 57, 58, 57, 58], [120e-6] * 6)
    levels[3] = numpy.full_like(time, VDD / 2)
    with pytest.raises(MeasureError):
        apc.analyse(time, levels, current, DATA, ENABLE, VDD, 120e-6)


def test_record_too_short_fails():
    time, levels, current = record([54, 55, 56, 57, 58, 57, 58], [120e-6] * 6)
    keep = time < apc.START + 400 * apc.BIT
    with pytest.raises(MeasureError):
        apc.analyse(time[keep], [level[keep] for level in levels], current[keep],
                    DATA, ENABLE, VDD, 120e-6)


def test_flags_read_each_output_in_its_own_place():
    time = numpy.linspace(0, 10e-9, 11)
    high, low = numpy.full_like(time, VDD), numpy.zeros_like(time)
    assert apc.flags(time, [high, low], 10e-9, VDD) == [1, 0]
    assert apc.flags(time, [low, high], 10e-9, VDD) == [0, 1]


def test_flag_between_rails_or_outside_the_record_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        apc.flags(time, [numpy.full_like(time, VDD / 2)], 10e-9, VDD)
    with pytest.raises(MeasureError):
        apc.flags(time, [numpy.zeros_like(time)], 11e-9, VDD)


def test_input_fault_is_read_from_the_environment(monkeypatch, apc_bench):
    monkeypatch.delenv("APC_INPUT_FAULT", raising=False)
    assert apc_bench.input_fault() is None
    monkeypatch.setenv("APC_INPUT_FAULT", "mon_open")
    assert apc_bench.input_fault() == "mon_open"
    monkeypatch.setenv("APC_INPUT_FAULT", "mon-open")
    with pytest.raises(MeasureError):
        apc_bench.input_fault()


def test_reference_is_read_from_the_environment(monkeypatch, apc_bench):
    monkeypatch.delenv("APC_REFERENCE_UA", raising=False)
    assert apc_bench.operating_point() == (120e-6, 7, 100)
    monkeypatch.setenv("APC_REFERENCE_UA", "240")
    assert apc_bench.operating_point() == (240e-6, 9, 127)
    monkeypatch.setenv("APC_REFERENCE_UA", "240u")
    with pytest.raises(MeasureError):
        apc_bench.operating_point()


def test_deck_of_the_high_reference_sets_its_pins(apc_bench):
    env = {"header": "h", "netlist": "n", "vdd": "1.8", "vddl": "3.3", "dir": "."}
    deck = apc_bench.loop_deck(env, 114, point=(240e-6, 9, 127))
    assert "Iiref    0 iref  0.00024" in deck
    pre = [line.split()[4] for line in deck.splitlines() if line.startswith("Vpre")]
    assert pre == ["1.8", "0", "0", "1.8"]
    threshold = [line.split()[4] for line in deck.splitlines() if line.startswith("Veol_th")]
    assert threshold == ["1.8"] * 7


def test_fault_decks_cut_only_their_own_input(apc_bench):
    env = {"header": "h", "netlist": "n", "vdd": "1.8", "vddl": "3.3", "dir": "."}
    normal = apc_bench.loop_deck(env, 53)
    assert "Iibias   0 ibias 20u" in normal and "xlaser   vddl out mon li pd laser" in normal
    opened = apc_bench.loop_deck(env, 53, "mon_open")
    assert "xlaser   vddl out vddl li pd laser" in opened and "Iibias" in opened
    absent = apc_bench.loop_deck(env, 53, "ibias_absent")
    assert "Iibias" not in absent and "xlaser   vddl out mon li pd laser" in absent


def test_turn_off_bump_at_the_data_edge_is_not_a_one_level():
    time, levels, current = record([54, 55, 56, 57, 58, 57, 58], [120e-6] * 6, delay=150e-12)
    for index in range(len(DATA) - 1):
        if DATA[index] and not DATA[index + 1]:
            edge = apc.START + (index + 1) * apc.BIT + apc.LAUNCH
            current[(time >= edge - 30e-12) & (time < edge + 30e-12)] = 130e-6
    _, setpoint, _ = apc.analyse(time, levels, current, DATA, ENABLE, VDD, 120e-6)
    assert setpoint == pytest.approx(0.0, abs=0.01)
