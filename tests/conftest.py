# ------------------------------------------------------------------
# conftest.py  fixtures shared by the tests
# ------------------------------------------------------------------

import importlib.util
import subprocess
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def apc_bench():
    """The closed-loop bench, benches/apc.py, loaded as a module."""
    path = Path(__file__).resolve().parents[1] / "benches" / "apc.py"
    spec = importlib.util.spec_from_file_location("apc_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def stand_in_bench():
    """Runner of a bench deck of benches/ with stand-in blocks before its body.

    The runner takes the run folder, the bench's name, a line of .param
    settings, the stand-in subcircuits and an optional reference, which is
    repeated after the deck's own as signoff's --at iref=... does, and
    returns ngspice's exit code and output.
    """
    root = Path(__file__).resolve().parents[1]

    def run(folder, bench, parameters, stand_ins, reference=None):
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
        title, body = (root / "benches" / f"{bench}.sp").read_text().split("\n", 1)
        if reference:
            body = body.replace("\n.end\n", f"\n.param iref={reference}\n.end\n")
        (folder / f"{bench}.sp").write_text(title + "\n" + parameters + "\n" + stand_ins + body)
        result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
        return result.returncode, result.stdout + result.stderr

    return run
