"""Loop gain figures"""

import numpy as np
import pytest

from rawhide.loopgain import LoopGainError, loop_figures

FREQ = np.logspace(7, 9.5, 401)


def single_pole(gain, pole):
    """Forward and returned traces of T = gain/(1 + jf/pole)."""
    loop = gain / (1 + 1j * FREQ / pole)
    forward = np.ones_like(FREQ, dtype=complex)
    return forward, -loop * forward


def test_single_pole_known_answer():
    forward, returned = single_pole(3.0, 200e6)
    fig = loop_figures(FREQ, forward, returned)
    assert fig["loop_gain_db"] == pytest.approx(20 * np.log10(3.0 / abs(1 + 1j * 0.05)), abs=0.01)
    assert fig["loop_gain_at_db"] == pytest.approx(20 * np.log10(3.0 / np.hypot(1, 5)), abs=0.02)
    assert fig["loop_lag_at_deg"] == pytest.approx(np.degrees(np.arctan(5)), abs=0.2)
    unity = 200e6 * np.sqrt(8)
    assert fig["loop_unity_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert fig["loop_phase_margin_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(8))), abs=0.2)


def test_low_gain_loop_has_no_crossover():
    forward, returned = single_pole(0.8, 500e6)
    fig = loop_figures(FREQ, forward, returned)
    assert fig["loop_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert "loop_unity_mhz" not in fig and "loop_phase_margin_deg" not in fig
    assert fig["loop_peak_db"] == pytest.approx(fig["loop_gain_db"], abs=1e-9)


def test_peaked_loop_reports_its_peak():
    loop = 0.8 * (1 + 1j * FREQ / 300e6) / (1 + 1j * FREQ / 600e6) / (1 + 1j * FREQ / 2e9)
    fig = loop_figures(FREQ, np.ones_like(loop), -loop)
    assert fig["loop_peak_db"] == pytest.approx(20 * np.log10(np.abs(loop).max()), abs=1e-9)
    assert fig["loop_peak_db"] > fig["loop_gain_db"] + 2


def test_injection_amplitude_cancels():
    forward, returned = single_pole(3.0, 200e6)
    fig = loop_figures(FREQ, 2.5j * forward, 2.5j * returned)
    assert fig["loop_unity_mhz"] == pytest.approx(200 * np.sqrt(8), rel=0.005)


def test_two_poles_lag_past_90_degrees():
    loop = 4.0 / ((1 + 1j * FREQ / 100e6) * (1 + 1j * FREQ / 400e6))
    fig = loop_figures(FREQ, np.ones_like(loop), -loop)
    expected = np.degrees(np.arctan(10) + np.arctan(2.5))
    assert fig["loop_lag_at_deg"] == pytest.approx(expected, abs=0.3)
    assert 0 < fig["loop_phase_margin_deg"] < 90


def test_positive_feedback_fails():
    forward, returned = single_pole(3.0, 200e6)
    with pytest.raises(LoopGainError, match="not negative feedback"):
        loop_figures(FREQ, forward, -returned)


@pytest.mark.parametrize("case", ["short", "nan", "falling", "zero", "outside"])
def test_garbled_input_fails(case):
    forward, returned = single_pole(3.0, 200e6)
    freq = FREQ.copy()
    at = 1e9
    if case == "short":
        returned = returned[:-1]
    elif case == "nan":
        returned[10] = np.nan
    elif case == "falling":
        freq = freq[::-1]
    elif case == "zero":
        forward[5] = 0
    elif case == "outside":
        at = 1e10
    with pytest.raises(LoopGainError):
        loop_figures(freq, forward, returned, at=at)
