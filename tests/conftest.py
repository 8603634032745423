# Shared test fixtures

from pathlib import Path
from types import SimpleNamespace

import pytest


@pytest.fixture
def deck_corner():
    """Corner with the fields that the deck builders read, at tt."""
    return SimpleNamespace(name="tt", vdd=1.2, header=Path("header.spice"), netlist=Path("cells.spice"))
