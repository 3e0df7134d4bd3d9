# ------------------------------------------------------------------
# conftest.py  fixtures shared by the tests
# ------------------------------------------------------------------

import importlib.util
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
