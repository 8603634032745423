# Shared test fixtures

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest


@pytest.fixture
def deck_corner():
    """Corner with the fields that the deck builders read, at tt."""
    return SimpleNamespace(name="tt", vdd=1.2, header=Path("header.spice"), netlist=Path("cells.spice"))


def load_bench(name):
    """Module of benches/NAME.py, whose main() runs only when it is called as a script."""
    path = Path(__file__).resolve().parent.parent / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench_code", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
