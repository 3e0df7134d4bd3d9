# ------------------------------------------------------------------
# test_apc_fast.py  fast-start run of the closed-loop bench
# ------------------------------------------------------------------

import numpy
import pytest

from measure import apc
from measure.waveform import MeasureError

VDD = 1.8


def centre(index):
    return apc.START + (index + 0.5) * apc.BIT + apc.LAUNCH


def record(changes, bits=40, ramp=30e-12, step=5e-12):
    """Code bits that start at 64 and ramp to each (time, code) of changes."""
    time = numpy.arange(0.0, apc.START + (bits + 1) * apc.BIT, step)
    codes = [(0.0, 64)] + changes
    levels = []
    for weight in range(apc.CODE_BITS):
        level = numpy.full_like(time, VDD * (64 >> weight & 1))
        for (_, before), (at, after) in zip(codes, codes[1:]):
            low, high = VDD * (before >> weight & 1), VDD * (after >> weight & 1)
            share = numpy.clip((time - at) / ramp + 0.5, 0.0, 1.0)
            inside = time >= at - ramp / 2
            level[inside] = low + (high - low) * share[inside]
        levels.append(level)
    return time, levels


def test_search_codes_follow_every_step_in_order(apc_bench):
    time, levels = record([(centre(5), 96), (centre(12) + 200e-12, 112), (centre(20), 104)])
    assert apc_bench.search_codes(time, levels, 0, 30, VDD) == [64, 96, 112, 104]


def test_search_codes_of_a_downward_search(apc_bench):
    time, levels = record([(centre(3) + 100e-12, 32), (centre(9), 48), (centre(15) - 300e-12, 40)])
    assert apc_bench.search_codes(time, levels, 0, 30, VDD) == [64, 32, 48, 40]


def test_search_codes_only_inside_the_bits_given(apc_bench):
    time, levels = record([(centre(5), 96), (centre(25), 112)])
    assert apc_bench.search_codes(time, levels, 10, 20, VDD) == [96]


def test_search_codes_of_a_short_record_or_empty_span_fail(apc_bench):
    time, levels = record([(centre(5), 96)], bits=12)
    with pytest.raises(MeasureError):
        apc_bench.search_codes(time, levels, 0, 30, VDD)
    with pytest.raises(MeasureError):
        apc_bench.search_codes(time, levels, 8, 8, VDD)


def test_search_codes_between_rails_throughout_fail(apc_bench):
    time, levels = record([])
    levels[0] = numpy.full_like(time, VDD / 2)
    with pytest.raises(MeasureError):
        apc_bench.search_codes(time, levels, 0, 30, VDD)


def test_fast_start_is_read_from_the_environment(monkeypatch, apc_bench):
    monkeypatch.delenv("APC_FAST_START", raising=False)
    assert apc_bench.fast_start() is False
    monkeypatch.setenv("APC_FAST_START", "1")
    assert apc_bench.fast_start() is True
    monkeypatch.setenv("APC_FAST_START", "yes")
    with pytest.raises(MeasureError):
        apc_bench.fast_start()


def test_fast_pattern_has_a_long_first_burst(apc_bench):
    data, enable = apc_bench.fast_pattern()
    bounds = apc.burst_bounds(enable)
    assert [last - first for first, last in bounds] == [1024, 128, 128]
    assert bounds[1][0] - bounds[0][1] == 32
    assert all(bit == 0 for bit, on in zip(data, enable) if not on)


def test_loop_ties_fast_and_the_threshold_through_the_source_resistance(apc_bench):
    env = {"header": "h", "netlist": "n", "vdd": "1.8", "vddl": "3.3", "dir": "."}
    normal = apc_bench.loop_deck(env, 53)
    assert "Vfast    fast_s 0 dc 0\nRfast    fast_s fast 100" in normal
    assert "benches/stimulus/bursts.inc" in normal
    for bit in range(7):
        level = 1.8 if apc_bench.EOL_THRESHOLD >> bit & 1 else 0
        assert f"Veol_th{bit}  eol_th{bit}_s 0 dc {level:g}" in normal
        assert f"Reol_th{bit}  eol_th{bit}_s eol_th{bit} 100" in normal
    fast = apc_bench.loop_deck(env, 0, fast_bursts="run/fast_bursts.inc")
    assert "Vfast    fast_s 0 dc 1.8" in fast and ".include run/fast_bursts.inc" in fast
