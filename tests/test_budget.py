"""Tests of the statistical budget"""

from pathlib import Path

import numpy as np
import pytest
from scipy import special

from rawhide import budget, measure, modelparams, padwave

ROOT = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "lane_params_synthetic.txt"
UI = 500.0

# Margin of the synthetic file at 1e-12, from a run of the budget
SYNTHETIC_MARGIN_UI = 0.792

# Q(x) = 1e-12 at x = 7.0345
Q_1E12 = float(np.sqrt(2.0) * special.erfcinv(2e-12))


def log(message):
    print(message, flush=True)


def params_with(**changes):
    params = modelparams.read_params(SYNTHETIC)
    params.update({name: np.atleast_1d(np.asarray(value, dtype=float)) for name, value in changes.items()})
    return params


def ideal_steps():
    """Edges with no rise time, crossing 0 V at 0 ps on the 1 ps grid."""
    rise = np.array([0.0, 0.0] + [220.0] * 8)
    return {"step_start_ps": -1.5, "step_rise_mv": rise, "step_fall_mv": -rise}


def rc_steps(rise_tau, fall_tau, points=1200, start=-200.0):
    time = start + np.arange(points)
    rise_onset = -rise_tau * np.log(2.0)
    fall_onset = -fall_tau * np.log(2.0)
    rise = np.where(time >= rise_onset, 220.0 * (1 - np.exp(-(time - rise_onset) / rise_tau)), 0.0)
    fall = np.where(time >= fall_onset, -220.0 * (1 - np.exp(-(time - fall_onset) / fall_tau)), 0.0)
    return {"step_start_ps": start, "step_rise_mv": rise, "step_fall_mv": fall}


def width(params, **terms):
    phases, ber = budget.bathtub(params, **terms)
    return budget.opening(phases, ber)


def test_q_function_at_its_textbook_points():
    assert budget.q_function(0.0) == pytest.approx(0.5)
    assert budget.q_function(Q_1E12) == pytest.approx(1e-12, rel=1e-6)
    assert Q_1E12 == pytest.approx(7.0345, abs=1e-4)


def test_gaussian_jitter_closes_the_textbook_width():
    # Alternate bits, every bit a transition: each edge closes by Q(1e-12) = 7.03 sigma
    params = params_with(**ideal_steps())
    for sigma in (5.0, 10.0, 20.0):
        opening, centre = width(params, pattern=[1, 0], jitter_ps=sigma)
        log(f"sigma {sigma} ps: opening {opening:.2f} ps, expected {UI - 2 * Q_1E12 * sigma:.2f} ps")
        assert opening == pytest.approx(UI - 2 * Q_1E12 * sigma, abs=0.3)
        assert centre == pytest.approx(UI / 2, abs=0.3)


def test_prbs7_counts_its_transition_density():
    # Only the 64 of 127 bits that follow a transition can be taken from the wrong bit
    params = params_with(**ideal_steps())
    opening, _ = width(params, jitter_ps=10.0)
    reach = np.sqrt(2.0) * special.erfcinv(2 * 1e-12 * 127 / 64)
    assert opening == pytest.approx(UI - 2 * reach * 10.0, abs=0.3)


def test_noise_alone_leaves_an_ideal_eye_open():
    params = params_with(**ideal_steps())
    opening, _ = width(params, noise_mv=10.0)
    assert opening == pytest.approx(UI, abs=1.5)

    # Noise as large as the swing over 7.03 closes it
    opening, _ = width(params, noise_mv=110.0 / Q_1E12 * 1.01)
    assert opening == 0.0


def threshold_time(tau, level, rising):
    """Time at which an RC edge crossing 0 V at 0 ps passes a level."""
    if rising:
        return -tau * np.log((110.0 - level) / 110.0)
    return -tau * np.log((110.0 + level) / 110.0)


@pytest.mark.parametrize("rise_tau, fall_tau", [(60.0, 10.0), (10.0, 60.0)])
def test_offset_shrinks_the_eye_on_its_worse_side(rise_tau, fall_tau):
    # With no noise or jitter the eye between thresholds is one UI less the spread of the
    # crossings of the decision level, and the worse sign of the offset counts
    params = params_with(**rc_steps(rise_tau, fall_tau))
    offset = 40.0
    expected = {}
    for sign in (1, -1):
        level = -sign * offset
        spread = abs(threshold_time(rise_tau, level, True) - threshold_time(fall_tau, level, False))
        expected[sign] = UI - spread
    clean, _ = width(params)
    _, _, shrunk, _ = budget.worse_offset(params, offset)
    log(f"rise {rise_tau} fall {fall_tau}: clean {clean:.2f} ps, offset {shrunk:.2f} ps, either sign "
        f"{expected[1]:.2f} and {expected[-1]:.2f} ps")
    assert abs(expected[1] - expected[-1]) > 5.0
    assert clean == pytest.approx(UI - abs(threshold_time(rise_tau, 0, True) - threshold_time(fall_tau, 0, False)),
                                  abs=1.5)
    assert shrunk == pytest.approx(min(expected.values()), abs=1.5)
    assert shrunk < clean - 20.0


def test_spread_comes_off_the_width_once():
    params = params_with(**ideal_steps())
    base, centre = width(params, jitter_ps=4.0)
    for spread in (10.0, 37.0):
        shrunk, moved = width(params, jitter_ps=4.0, spread_ps=spread)
        assert shrunk == pytest.approx(base - spread, abs=0.3)
        assert moved == pytest.approx(centre, abs=0.3)


def test_aperture_closes_the_eye_after_each_crossing():
    # The window closes at the sample, so the eye opens an aperture after each crossing and ends
    # at the next one as before
    params = params_with(**ideal_steps())
    base, centre = width(params, jitter_ps=4.0)
    for aperture in (12.0, 37.5):
        shrunk, moved = width(params, jitter_ps=4.0, aperture_ps=aperture)
        log(f"aperture {aperture} ps: width {shrunk:.2f} ps, centre {moved:.2f} ps, against {base:.2f} and {centre:.2f}")
        assert shrunk == pytest.approx(base - aperture, abs=0.3)
        assert moved == pytest.approx(centre + aperture / 2, abs=0.3)


def test_a_closed_eye_has_no_width():
    params = params_with(**ideal_steps())
    opening, _ = width(params, jitter_ps=40.0)
    assert opening == 0.0


def test_wave_follows_the_steps():
    # A lone rising edge and a lone falling edge in a long pattern
    params = params_with(**rc_steps(30.0, 50.0))
    pattern = np.array([0] * 10 + [1] * 10)
    wave = budget.periodic_wave(params, pattern)
    time = np.arange(wave.size)
    rise = params["step_rise_mv"]
    fall = params["step_fall_mv"]
    start = params["step_start_ps"][0]
    grid = start + np.arange(rise.size)
    for crossing, step, level in ((10 * UI, rise, -110.0), (0.0, fall, 110.0)):
        near = (time >= crossing - 150) & (time < crossing + 400)
        expected = level + np.interp(time[near] - crossing, grid, step)
        np.testing.assert_allclose(wave[near], expected, atol=0.01)


def test_bad_figures_fail():
    params = params_with(**ideal_steps())
    with pytest.raises(budget.BudgetError, match="jitter_ps"):
        budget.bathtub(params, jitter_ps=-1.0)
    with pytest.raises(budget.BudgetError, match="offset_mv"):
        budget.bathtub(params, offset_mv=float("nan"))
    with pytest.raises(budget.BudgetError, match="spread_ps"):
        budget.bathtub(params, spread_ps=-3.0)
    with pytest.raises(budget.BudgetError, match="aperture_ps"):
        budget.bathtub(params, aperture_ps=float("nan"))
    with pytest.raises(budget.BudgetError, match="both 0 and 1"):
        budget.bathtub(params, pattern=[1, 1, 1])


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(modelparams.ParamsError, match="missing params file"):
        budget.budget(tmp_path / "absent.txt")
    assert budget.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(SYNTHETIC.read_text().replace("jitter_rms_ps 1 2", "jitter_rms_ps 1 two"))
    with pytest.raises(modelparams.ParamsError, match="garbled"):
        budget.budget(path)


def test_clock_terms_of_the_synthetic_tables():
    params = modelparams.read_params(SYNTHETIC)
    step, residual = budget.clock_terms(params)

    # Codes 70 and 71 of the odd chain are the largest step, 12.0 ps
    assert step == pytest.approx(12.0, abs=1e-6)

    # The largest residual of the synthetic tables, from a run of the budget on them
    assert residual == pytest.approx(1.8, abs=0.01)


def matched_chains(odd_late_ps):
    """Synthetic params whose odd chain and instant equal the even ones, the odd chain then moved late."""
    params = modelparams.read_params(SYNTHETIC)
    for name in ("cold", "corner", "hot"):
        params[f"clock_o_ps_{name}"] = params[f"clock_e_ps_{name}"] + odd_late_ps
    params["instant_o_ps"] = params["instant_e_ps"].copy()
    return params


@pytest.mark.parametrize("late", [20.0, -20.0])
def test_residual_between_the_chains_comes_off_the_width(tmp_path, late):
    assert budget.clock_terms(matched_chains(0.0))[1] == pytest.approx(0.0, abs=1e-9)
    assert budget.clock_terms(matched_chains(late))[1] == pytest.approx(20.0, abs=1e-9)
    widths = []
    for shift in (0.0, late):
        path = tmp_path / f"chains_{shift:g}.txt"
        modelparams.write_params(path, matched_chains(shift), "tt", "tests/test_budget.py",
                                 {name: "test input" for name in modelparams.NAMES})
        widths.append(budget.budget(path).width_ps)
    log(f"odd chain {late:+g} ps: width {widths[0]:.2f} against {widths[1]:.2f} ps")
    assert widths[0] - widths[1] == pytest.approx(20.0, abs=0.3)


def test_budget_of_the_synthetic_file(tmp_path, capsys):
    plot = tmp_path / "bathtub.png"
    result = budget.report(SYNTHETIC, plot=plot)
    output = capsys.readouterr().out
    log(output)
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)

    # The margin of the synthetic file from a run of the budget, and the file's own figures
    assert float(figures["margin_ui"]) == pytest.approx(SYNTHETIC_MARGIN_UI, abs=2e-3)
    assert float(figures["budget_jitter_rms_ps"]) == 2.0
    assert float(figures["budget_noise_rms_mv"]) == 1.0
    assert float(figures["budget_offset_mv"]) == 20.0
    assert float(figures["budget_dcd_ps"]) == 25.0
    assert float(figures["budget_aperture_ps"]) == 30.0
    assert float(figures["budget_residual_ps"]) == pytest.approx(1.8, abs=0.01)
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # Every assumed figure is printed with its source
    for term in result.terms:
        assert f"budget: {term.name} " in output and f"({term.source})" in output

    # The clock's DCD comes off the width once
    without = budget.budget(SYNTHETIC, dcd_ps=0.0)
    assert (without.width_ps - result.width_ps) == pytest.approx(budget.DCD_PS, abs=0.3)


def test_model_offset_above_the_assumed_one_is_used(tmp_path):
    path = tmp_path / "offset.txt"
    params = modelparams.read_params(SYNTHETIC)
    params["offset_o_mv"] = np.array([30.0])
    modelparams.write_params(path, params, "tt", "tests/test_budget.py", {name: "test input" for name in modelparams.NAMES})
    result = budget.budget(path)
    assert result.terms[3].value == 30.0
    assert budget.budget(path, offset_mv=45.0).terms[3].value == 45.0
    assert result.width_ps < budget.budget(SYNTHETIC).width_ps


def mismatched_steps():
    """Steps with a slow tail whose rising and falling swings differ by 4 mV."""
    time = -300.0 + np.arange(3000)
    since = np.maximum(time + 40.0, 0)
    rise = 200.0 * (0.8 * (1 - np.exp(-since / 30.0)) + 0.2 * (1 - np.exp(-since / 300.0)))
    fall = -196.0 * (0.7 * (1 - np.exp(-since / 20.0)) + 0.3 * (1 - np.exp(-since / 200.0)))
    rise = np.interp(time + np.interp(100.0, rise, time), time, rise, left=0.0)
    fall = np.interp(time + np.interp(100.0, -fall, time), time, fall, left=0.0)
    return {"step_start_ps": -300.0, "step_rise_mv": rise, "step_fall_mv": fall, "level_low_mv": -100.0}


def test_periodic_wave_is_steady_with_unequal_swings():
    # Plain superposition would gain 4 mV with every rising and falling pair
    params = params_with(**mismatched_steps())
    pattern = measure.prbs7(127)
    wave = budget.periodic_wave(params, pattern)
    again = budget.periodic_wave(params, pattern, periods=5)
    np.testing.assert_allclose(wave, again, atol=1e-9)

    # Long runs settle at the levels of a long 0 and a long 1
    runs = budget.periodic_wave(params, np.array([0] * 12 + [1] * 12))
    assert runs[11 * 500 + 250] == pytest.approx(-100.0, abs=0.02)
    assert runs[23 * 500 + 250] == pytest.approx(-100.0 + params["step_rise_mv"][-1], abs=0.02)


def test_budget_wave_matches_the_model_pad_waveform(tmp_path):
    path = tmp_path / "mismatched.txt"
    params = params_with(**mismatched_steps())
    modelparams.write_params(path, params, "tt", "tests/test_budget.py", {name: "test input" for name in modelparams.NAMES})
    written = modelparams.read_params(path)
    pattern = measure.prbs7(127)
    time, volts = padwave.pad_waveform(np.tile(pattern, 3), path, tmp_path / "pad")
    picoseconds = np.round(time * 1e12).astype(int)
    last = picoseconds >= 2 * 127 * 500
    model = volts[last] * 1e3
    wave = budget.periodic_wave(written, pattern)
    count = min(model.size, wave.size)
    log(f"largest difference {np.max(np.abs(model[:count] - wave[:count])):.4f} mV over {count} points")
    np.testing.assert_allclose(model[:count], wave[:count], atol=0.05)


def test_aperture_comes_off_the_width_once():
    # The window closes at the sample, so the eye loses its first 30 ps and its centre moves 15 ps later
    result = budget.budget(SYNTHETIC)
    without = budget.budget(SYNTHETIC, aperture_ps=0.0)
    log(f"aperture 30 ps: width {result.width_ps:.2f} ps centre {result.centre_ps:.2f} ps, "
        f"none: {without.width_ps:.2f} ps centre {without.centre_ps:.2f} ps")
    assert (without.width_ps - result.width_ps) == pytest.approx(30.0, abs=0.3)
    assert (result.centre_ps - without.centre_ps) == pytest.approx(15.0, abs=0.3)
    assert any(term.name == "slicer aperture" and term.value == 30.0 for term in result.terms)


def write_aperture(tmp_path, aperture_ps):
    path = tmp_path / f"aperture_{aperture_ps:g}.txt"
    params = modelparams.read_params(SYNTHETIC)
    params["aperture_ps"] = np.array([aperture_ps])
    modelparams.write_params(path, params, "tt", "tests/test_budget.py", {name: "test input" for name in modelparams.NAMES})
    return path


def test_aperture_comes_from_the_params(tmp_path):
    # The integration times of the noise runs at tt and ss_hot
    short = budget.budget(write_aperture(tmp_path, 29.0))
    long = budget.budget(write_aperture(tmp_path, 40.6))
    log(f"aperture 29.0 ps: width {short.width_ps:.2f} ps, 40.6 ps: {long.width_ps:.2f} ps")
    assert short.width_ps - long.width_ps == pytest.approx(11.6, abs=0.3)
    assert long.centre_ps - short.centre_ps == pytest.approx(5.8, abs=0.3)
    aperture = [term for term in long.terms if term.name == "slicer aperture"]
    assert len(aperture) == 1 and aperture[0].value == 40.6 and "aperture_ps" in aperture[0].source

    # A hand study replaces the params' figure and says so
    study = budget.budget(write_aperture(tmp_path, 40.6), aperture_ps=29.0)
    assert study.width_ps == pytest.approx(short.width_ps, abs=1e-6)
    assert "by hand" in study.terms[7].source


def test_params_without_the_aperture_fail(tmp_path):
    path = tmp_path / "no_aperture.txt"
    path.write_text("".join(line for line in SYNTHETIC.read_text().splitlines(keepends=True)
                            if not line.startswith("aperture_ps ")))
    with pytest.raises(modelparams.ParamsError, match="missing aperture_ps"):
        budget.budget(path)
    assert budget.main([str(path)]) == 1
