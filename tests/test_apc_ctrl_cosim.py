# ------------------------------------------------------------------
# test_apc_ctrl_cosim.py  controller through d_cosim in ngspice
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/apc_ctrl_cosim_step.sp"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


def test_apc_ctrl_cosim_steps_down(tmp_path):
    subprocess.run(["make", "-C", str(ROOT), "rtl"], check=True, capture_output=True)
    shutil.copy(ROOT / "build/rtl/apc_ctrl.vvp", tmp_path / "apc_ctrl.vvp")
    (tmp_path / "spice").symlink_to(ROOT / "spice")

    # kit models go in after the title line, as signoff writes them
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    title, body = CASE.read_text().split("\n", 1)
    header = f'.lib "{library}" tt\n.param vdd=1.8\n.options num_threads=1\n'
    (tmp_path / "run.sp").write_text(f"{title}\n{header}{body}")

    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    found = figures(run.stdout)

    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert found.get("code_before") == 58, run.stdout[-2000:]
    assert found.get("code_after") == 57, run.stdout[-2000:]
    assert found.get("arm_in_burst") == 1, run.stdout[-2000:]
    assert found.get("eol_low") == 1, run.stdout[-2000:]


def test_figures_reads_only_whole_lines():
    assert figures("code_before = 58\ncode_after = 57\n") == {"code_before": 58, "code_after": 57}
    assert figures("eol_low = 1\n") == {"eol_low": 1}
    assert figures("code_before = \nnoise code_after = 3\n") == {}
