# ------------------------------------------------------------------
# test_apc_ctrl.py  controller testbenches in Icarus
# ------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCHES = ["reset", "r7", "long_burst", "step", "frozen", "eol", "fast"]


@pytest.mark.parametrize("name", TESTBENCHES)
def test_apc_ctrl_testbench(name, tmp_path):
    image = tmp_path / f"apc_ctrl_{name}_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-o", str(image),
         str(ROOT / "rtl/apc_ctrl.sv"), str(ROOT / f"tests/rtl/apc_ctrl_{name}_tb.sv")],
        check=True,
    )
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=600)
    result = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)

    assert result, run.stdout + run.stderr
    assert int(result.group(1)) > 0
    assert int(result.group(2)) == 0, run.stdout
    assert run.returncode == 0
