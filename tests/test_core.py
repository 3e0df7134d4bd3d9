# ------------------------------------------------------------------
# test_core.py  worse edge of the drawn core on known waveforms
# ------------------------------------------------------------------

import pathlib
import subprocess
import sys

import numpy
import pytest

from measure import core, stimulus
from measure.waveform import MeasureError

BIT = stimulus.BIT_PS * 1e-12
START = stimulus.START_PS * 1e-12
LAUNCH = stimulus.LAUNCH_PS * 1e-12
BITS = stimulus.prbs7(3 * 127)
ROOT = pathlib.Path(__file__).resolve().parents[1]


def laser(rise, fall, delay=150e-12, zero=3.0e-3, one=13.0e-3, step=1e-12):
    """Laser current with linear ramps of known 0-100% length."""
    time = numpy.arange(0.0, START + len(BITS) * BIT + 2e-9, step)
    current = numpy.full_like(time, one if BITS[0] else zero)
    for index in range(1, len(BITS)):
        if BITS[index] == BITS[index - 1]:
            continue
        ramp = rise if BITS[index] else fall
        middle = START + index * BIT + LAUNCH + delay
        share = numpy.clip((time - (middle - ramp / 2)) / ramp, 0.0, 1.0)
        after = time >= middle - ramp / 2
        origin, target = (zero, one) if BITS[index] else (one, zero)
        current[after] = origin + share[after] * (target - origin)
    return time, current


def test_slow_fall_is_the_edge():
    rise, fall, edge = core.edges(*laser(rise=100e-12, fall=250e-12))
    assert rise == pytest.approx(60e-12, abs=1.5e-12)
    assert fall == pytest.approx(150e-12, abs=1.5e-12)
    assert edge == pytest.approx(150e-12, abs=1.5e-12)


def test_slow_rise_is_the_edge():
    rise, fall, edge = core.edges(*laser(rise=300e-12, fall=120e-12))
    assert rise == pytest.approx(180e-12, abs=1.5e-12)
    assert fall == pytest.approx(72e-12, abs=1.5e-12)
    assert edge == pytest.approx(180e-12, abs=1.5e-12)


def test_flat_current_fails():
    time = numpy.arange(0.0, 220e-9, 1e-12)
    with pytest.raises(MeasureError):
        core.edges(time, numpy.full_like(time, 13e-3))


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.core"], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          cwd=ROOT)


def test_missing_waveform_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "edge_ps" not in result.stdout


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "core.txt").write_text("time v(li)\n0 1e-3\n1e-12 nonsense\n2e-12 1e-3\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "edge_ps" not in result.stdout


def test_printed_figures(tmp_path):
    time, current = laser(rise=100e-12, fall=250e-12, step=2e-12)
    rows = "\n".join(f"{t:.6e} {i:.6e}" for t, i in zip(time, current))
    (tmp_path / "core.txt").write_text("time v(li)\n" + rows + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["edge_ps"]) == pytest.approx(150, abs=2)
    assert float(printed["rise_ps"]) == pytest.approx(60, abs=2)
