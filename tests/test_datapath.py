# Sampling instant search

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import datapath, spice  # noqa: E402

CLOCK = datapath.CLOCK_EDGE + 40e-12


def fake_decide(flip, pad_delay=30e-12):
    """A slicer that sees the step when its pad crossing comes FLIP or more before the clock."""
    def decide(corner, step_time, workdir, netlist_text=None):
        crossing = step_time + pad_delay
        return crossing <= CLOCK - flip, CLOCK, crossing, 1.0
    return decide


@pytest.mark.parametrize("flip", [-25e-12, 0.0, 60e-12, 250e-12])
def test_bisection_finds_the_flip(monkeypatch, tmp_path, flip):
    monkeypatch.setattr(datapath, "_decide", fake_decide(flip))
    instant, cpu = datapath.sampling_instant(None, tmp_path, steps=14)
    assert instant == pytest.approx(flip, abs=0.2e-12)
    assert instant >= flip
    assert cpu == 16.0


def test_no_flip_in_range_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(datapath, "_decide", fake_decide(2e-9))
    with pytest.raises(spice.SpiceError):
        datapath.sampling_instant(None, tmp_path)


def test_inverted_decision_fails(monkeypatch, tmp_path):
    def inverted(corner, step_time, workdir, netlist_text=None):
        seen, clock, crossing, cpu = fake_decide(0.0)(corner, step_time, workdir)
        return not seen, clock, crossing, cpu
    monkeypatch.setattr(datapath, "_decide", inverted)
    with pytest.raises(spice.SpiceError):
        datapath.sampling_instant(None, tmp_path)
