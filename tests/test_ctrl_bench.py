# ------------------------------------------------------------------
# test_ctrl_bench.py  unknown-output count of the reset bench
# ------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, controller):
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    (tree / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "ctrl.sh", tree / "benches")
    shutil.copy(ROOT / "benches" / "ctrl_reset_tb.sv", tree / "benches")
    if controller:
        shutil.copy(controller, tree / "rtl" / "apc_ctrl.sv")
    folder = tmp_path / "run"
    folder.mkdir()
    return subprocess.run(["bash", "benches/ctrl.sh"], cwd=tree, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_controller_has_no_unknowns(tmp_path):
    run = run_bench(tmp_path, ROOT / "rtl" / "apc_ctrl.sv")
    assert run.returncode == 0, run.stderr
    assert "unknowns = 0\n" in run.stdout


def test_two_unknown_bits_count_at_every_sample(tmp_path):
    run = run_bench(tmp_path, ROOT / "tests" / "cases" / "apc_ctrl_unknown_stub.sv")
    assert run.returncode == 0, run.stderr
    assert "unknowns = 96\n" in run.stdout


def test_missing_controller_fails(tmp_path):
    run = run_bench(tmp_path, None)
    assert run.returncode != 0
    assert "unknowns" not in run.stdout
