# ------------------------------------------------------------------
# test_ctrl_bench.py  figures of the controller bench script
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = (ROOT / "benches" / "ctrl.sh").read_text()
CHECKS = re.search(r"^checks=\((.*?)^\)", SCRIPT, re.M | re.S).group(1).split()


def stub_testbench(lines, done=True):
    """A ctrl_tb that prints the given lines and, unless told, the done line."""
    failed = sum(": fail " in line for line in lines)
    shown = [f'    $display("{line}");' for line in lines]
    if done:
        shown.append(f'    $display("checks done, {failed} failed");')
    return ("`timescale 1ns / 1ps\nmodule ctrl_tb;\ninitial begin\n"
            + "\n".join(shown) + "\n    $finish;\nend\nendmodule\n")


def results(failing=(), skipped=()):
    return [f"check {name}: {'fail' if name in failing else 'pass'} (stub)"
            for name in CHECKS if name not in skipped]


def run_bench(tmp_path, controller=ROOT / "rtl" / "apc_ctrl.sv", testbench=None,
              model=True, params=True):
    tree = tmp_path / "tree"
    for folder in ("rtl", "benches", "model"):
        (tree / folder).mkdir(parents=True)
    for name in ("ctrl.sh", "ctrl_reset_tb.sv"):
        shutil.copy(ROOT / "benches" / name, tree / "benches")
    if testbench is None:
        shutil.copy(ROOT / "benches" / "ctrl_tb.sv", tree / "benches")
    else:
        (tree / "benches" / "ctrl_tb.sv").write_text(testbench)
    if controller:
        shutil.copy(controller, tree / "rtl" / "apc_ctrl.sv")
    if model:
        shutil.copy(ROOT / "model" / "rodapc_model.sv", tree / "model")
    if params is True:
        shutil.copy(ROOT / "model" / "typical.params", tree / "model")
    elif params:
        (tree / "model" / "typical.params").write_text(params)
    folder = tmp_path / "run"
    folder.mkdir()
    return subprocess.run(["bash", "benches/ctrl.sh"], cwd=tree, capture_output=True,
                          text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


# ------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------

def test_controller_has_no_unknowns(tmp_path):
    run = run_bench(tmp_path, testbench=stub_testbench(results()))
    assert run.returncode == 0, run.stderr
    assert "unknowns = 0\n" in run.stdout


def test_two_unknown_bits_count_at_every_sample(tmp_path):
    run = run_bench(tmp_path, ROOT / "tests" / "cases" / "apc_ctrl_unknown_stub.sv",
                    testbench=stub_testbench(results()))
    assert run.returncode == 0, run.stderr
    assert "unknowns = 96\n" in run.stdout


def test_missing_controller_fails(tmp_path):
    run = run_bench(tmp_path, None)
    assert run.returncode != 0
    assert "unknowns" not in run.stdout
    assert "failures" not in run.stdout


# ------------------------------------------------------------------
# Count of failed checks
# ------------------------------------------------------------------

def test_every_check_passing_gives_zero(tmp_path):
    run = run_bench(tmp_path, testbench=stub_testbench(results()))
    assert run.returncode == 0, run.stderr
    assert "failures = 0\n" in run.stdout


def test_failed_checks_count(tmp_path):
    failing = (CHECKS[0], CHECKS[-1])
    run = run_bench(tmp_path, testbench=stub_testbench(results(failing=failing)))
    assert run.returncode == 0, run.stderr
    assert "failures = 2\n" in run.stdout


def test_check_that_printed_nothing_fails(tmp_path):
    run = run_bench(tmp_path, testbench=stub_testbench(results(failing=CHECKS[:1],
                                                               skipped=CHECKS[-3:])))
    assert run.returncode == 0, run.stderr
    assert "failures = 4\n" in run.stdout
    assert f"check {CHECKS[-1]}: missing" in run.stdout


def test_unlisted_check_gives_no_figure(tmp_path):
    lines = results() + ["check settle_999: pass (stub)"]
    run = run_bench(tmp_path, testbench=stub_testbench(lines))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_check_reported_twice_gives_no_figure(tmp_path):
    lines = results() + [f"check {CHECKS[0]}: fail (stub)"]
    run = run_bench(tmp_path, testbench=stub_testbench(lines))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_garbled_check_line_gives_no_figure(tmp_path):
    lines = results(skipped=CHECKS[:1]) + [f"check {CHECKS[0]}: maybe (stub)"]
    run = run_bench(tmp_path, testbench=stub_testbench(lines))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_unfinished_testbench_gives_no_figure(tmp_path):
    run = run_bench(tmp_path, testbench=stub_testbench(results(), done=False))
    assert run.returncode != 0
    assert "failures" not in run.stdout


# ------------------------------------------------------------------
# Model and its parameters
# ------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    run = run_bench(tmp_path, model=False)
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_missing_params_fails(tmp_path):
    run = run_bench(tmp_path, params=False)
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_garbled_params_fail(tmp_path):
    run = run_bench(tmp_path, params="unit_ua_0 eighty\n")
    assert run.returncode != 0
    assert "failures" not in run.stdout
