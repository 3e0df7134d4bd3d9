# ------------------------------------------------------------------
# test_stimulus.py  PRBS7 and bit-source timing
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from measure import stimulus

ROOT = Path(__file__).resolve().parents[1]


def runs(bits, level):
    longest = length = 0
    for bit in bits:
        length = length + 1 if bit == level else 0
        longest = max(longest, length)
    return longest


def test_prbs7_has_its_period_weight_and_runs():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert runs(bits[:127], 1) == 7
    assert runs(bits[:127] + bits[:127], 0) == 6


def test_prbs7_zero_seed_fails():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)


def test_edges_cross_half_way_at_launch():
    points = stimulus.edges([0, 1, 1, 0], stimulus.LAUNCH_PS)
    assert points[0] == (0.0, 0)
    rise = (points[1][0] + points[2][0]) / 2
    fall = (points[3][0] + points[4][0]) / 2
    assert rise == pytest.approx(stimulus.START_PS + stimulus.BIT_PS + stimulus.LAUNCH_PS)
    assert fall == pytest.approx(stimulus.START_PS + 3 * stimulus.BIT_PS + stimulus.LAUNCH_PS)
    assert points[2][0] - points[1][0] == pytest.approx(stimulus.RAMP_PS)
    assert [level for _, level in points] == [0, 0, 1, 1, 0]


def test_bursts_align_data_and_enable():
    data, enable = stimulus.bursts(2, on_bits=8, gap_bits=4, lead_bits=3)
    assert enable == [0] * 3 + [1] * 8 + [0] * 4 + [1] * 8 + [0] * 4
    assert all(bit == 0 for bit, on in zip(data, enable) if not on)
    assert data[3:11] == stimulus.prbs7(16)[:8]
    assert data[15:23] == stimulus.prbs7(16)[8:]


def test_garbled_bits_fail():
    with pytest.raises(ValueError):
        stimulus.source("bad", [0, 2, 1])
    with pytest.raises(ValueError):
        stimulus.source("bad", [])


def test_committed_files_are_current():
    assert stimulus.main(["--check"]) == 0


def test_generated_mon_bench_is_current():
    check = subprocess.run([sys.executable, str(ROOT / "benches" / "mon_deck.py"), "--check"],
                           capture_output=True, text=True)
    assert check.returncode == 0, check.stderr
