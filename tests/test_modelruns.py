"""Tests of the reductions of the model's block runs and of the model bench's resume figures"""

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from rawhide import logicsim, modelparams, modelruns
from rawhide.datapath import SamplingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORDED = json.loads((CASES / "block_runs_tt.json").read_text())


def log(message):
    print(message, flush=True)


# Clock paths with known weights

WEIGHTS_PS = np.array([11.0, 22.5, 44.0, 90.0, 176.0, 355.0, 700.0])


def clock_path(base_ps, scale=1.0, bent=None):
    """A clock path run at the rule's codes, each code the sum of its bits' weights, some codes moved."""
    codes = list(modelparams.RULE_CODES)
    delays = {}
    for chain, extra in (("e", 0.0), ("o", 3.0)):
        values = []
        for code in codes:
            value = base_ps + extra + scale * sum(WEIGHTS_PS[bit] for bit in range(7) if (code >> bit) & 1)
            values.append((value + (bent or {}).get(code, 0.0)) * 1e-12)
        delays[f"delay_{chain}"] = np.array(values)
    return {"codes": codes, **delays}


def three_paths(cold=2000.0, corner=2035.0, hot=2070.0):
    return [clock_path(cold, 0.95), clock_path(corner), clock_path(hot, 1.05)]


# Temperature check

def test_temperature_check_gives_the_drift_of_each_chain():
    drift = modelruns.check_temperature(three_paths())
    log(f"drift {drift['e'] * 1e12:.3f} and {drift['o'] * 1e12:.3f} ps")
    assert drift["e"] == pytest.approx(70e-12, abs=1e-16)
    assert drift["o"] == pytest.approx(70e-12, abs=1e-16)


@pytest.mark.parametrize("cold, corner, hot", [
    (2000.0, 2000.0, 2000.0),
    (2070.0, 2035.0, 2000.0),
    (2000.0, 2080.0, 2070.0),
    (2000.0, 1990.0, 2070.0),
])
def test_temperature_check_fails_when_the_runs_did_not_feel_it(cold, corner, hot):
    with pytest.raises(SamplingError, match="does not move with temperature"):
        modelruns.check_temperature(three_paths(cold, corner, hot))


def test_temperature_check_looks_at_the_odd_chain_too():
    paths = three_paths()
    paths[2]["delay_o"] = paths[0]["delay_o"].copy()
    with pytest.raises(SamplingError, match="clock path o"):
        modelruns.check_temperature(paths)


def test_temperature_check_takes_the_corner_at_an_end():
    paths = three_paths()
    drift = modelruns.check_temperature([paths[0], paths[0], paths[2]])
    assert drift["e"] == pytest.approx(70e-12, abs=1e-16)


# Rule tables

def test_rule_tables_build_every_code_from_the_measured_codes():
    paths = three_paths()
    paths[1] = clock_path(2035.0, bent={48: 4.0, 127: -2.5})
    tables = modelruns.rule_tables(paths)
    corner = tables[("e", "corner")] * 1e12
    assert corner[0] == pytest.approx(2035.0)
    assert corner[5] == pytest.approx(2035.0 + 11.0 + 44.0)
    assert corner[100] == pytest.approx(2035.0 + 44.0 + 355.0 + 700.0)
    assert tables[("o", "hot")][3] * 1e12 == pytest.approx(2073.0 + 1.05 * (11.0 + 22.5))

    # A measured multiple of 16 carries its own offset to the codes above it
    assert corner[50] == pytest.approx(2035.0 + 176.0 + 355.0 + 4.0 + 22.5)
    assert corner[47] == pytest.approx(2035.0 + 355.0 + 11.0 + 22.5 + 44.0 + 90.0)

    # Code 127's offset goes to the codes with bits 3 and 4 both set
    assert corner[120] == pytest.approx(2035.0 + 176.0 + 355.0 + 700.0 + 90.0 - 2.5)
    assert corner[104] == pytest.approx(2035.0 + 355.0 + 700.0 + 90.0)
    assert tables[("e", "cold")][120] * 1e12 == pytest.approx(2000.0 + 0.95 * (176.0 + 355.0 + 700.0 + 90.0))


# Wake settling

def test_settle_is_the_latest_of_the_recorded_wake_runs():
    wake = RECORDED["wake"]
    worst = max(value for name, value in wake.items() if name != "cpu_s")
    names = [name for name, value in wake.items() if value == worst]
    log(f"latest settling {worst * 1e9:.1f} ns in {names}")
    assert modelruns.settle_worst(wake) == pytest.approx(RECORDED["settle_worst"])
    assert modelruns.settle_worst(dict(reversed(list(wake.items())))) == pytest.approx(RECORDED["settle_worst"])


@pytest.mark.parametrize("late", ["clock_e_0", "clock_o_127", "driver"])
def test_settle_finds_a_late_part_in_either_order(late):
    wake = {name: value for name, value in RECORDED["wake"].items()}
    wake[late] = 2e-6
    assert modelruns.settle_worst(wake) == 2e-6
    assert modelruns.settle_worst(dict(reversed(list(wake.items())))) == 2e-6


def test_settle_fails_on_a_missing_or_broken_time():
    with pytest.raises(SamplingError, match="no settling time"):
        modelruns.settle_worst({"cpu_s": 3.0})
    wake = dict(RECORDED["wake"], clock_o_64=float("nan"))
    with pytest.raises(SamplingError, match="clock_o_64"):
        modelruns.settle_worst(wake)


# Noise and jitter

def test_noise_adds_the_slicer_in_quadrature():
    assert modelruns.noise_sum(3e-3, 4e-3) == pytest.approx(5e-3)
    noise = RECORDED["noise"]
    total = modelruns.noise_sum(noise["rx_input_rms"], noise["slicer_pad_rms"])
    log(f"recorded tt noise: {total * 1e3:.4f} mV")
    assert total * 1e3 == pytest.approx(RECORDED["noise_rms_mv"], abs=1e-4)


def test_noise_fails_without_a_figure():
    with pytest.raises(SamplingError, match="slicer noise"):
        modelruns.noise_sum(0.4e-3, float("nan"))
    with pytest.raises(SamplingError, match="receiver noise"):
        modelruns.noise_sum(0.0, 0.2e-3)


def test_jitter_adds_the_line_in_quadrature():
    # 3 mV over 1 V/ns is 3 ps, and a line of 4 ps gives 5 ps
    assert modelruns.jitter_sum(3e-3, 1e9, 4e-12) == pytest.approx(5e-12)
    noise = RECORDED["noise"]
    total = modelruns.jitter_sum(noise["clock_stage_rms"], RECORDED["stage_slew"], noise["line_jitter"])
    assert total * 1e12 == pytest.approx(RECORDED["jitter_rms_ps"], abs=1e-4)
    with pytest.raises(SamplingError, match="line jitter"):
        modelruns.jitter_sum(3e-3, 1e9, 0.0)


# Offsets and params

def test_offsets_are_the_recorded_magnitudes():
    offsets = modelruns.slicer_offsets()
    assert offsets == {"offset_e_mv": 8.67, "offset_o_mv": 10.68}
    with pytest.raises(SamplingError, match="magnitude"):
        modelruns.slicer_offsets(8.67, -10.68)


def small_runs():
    """The reduced results of a corner, small and with known answers."""
    tables = modelruns.rule_tables(three_paths())
    offset = {"offset_e": 12e-12, "offset_o": -7e-12}
    instants = {"e": [16e-12, 17.5e-12, 19e-12], "o": [15e-12, 16e-12, 17e-12]}
    grid = np.arange(600)
    step = {"step_rise": 0.22 / (1 + np.exp(-(grid - 100) / 20.0)),
            "step_fall": -0.22 / (1 + np.exp(-(grid - 100) / 20.0)),
            "level_low": -0.11, "latency": 3.1e-9}
    demux = {"rck250_after_even": 943e-12}
    return tables, offset, instants, step, demux


def test_params_carry_every_figure_in_its_unit():
    tables, offset, instants, step, demux = small_runs()
    params = modelruns.assemble_params((-20.0, 27.0, 110.0), tables, offset, instants, step, demux,
                                       0.455e-3, 1.0e-12, 352e-9, 29.05e-12)
    assert sorted(params) == sorted(modelparams.NAMES)
    assert params["clock_e_ps_corner"][0] == pytest.approx(2035.0 + 12.0)
    assert params["clock_o_ps_cold"][3] == pytest.approx(2003.0 + 0.95 * 33.5 - 7.0)
    assert params["instant_o_ps"][2] == pytest.approx(17.0)
    assert params["step_rise_mv"][-1] == pytest.approx(220.0, abs=1e-6)
    assert params["level_low_mv"] == pytest.approx(-110.0)
    assert params["noise_rms_mv"] == pytest.approx(0.455)
    assert params["jitter_rms_ps"] == pytest.approx(1.0)
    assert params["settle_ns"] == pytest.approx(352.0)
    assert params["lane_latency_ps"] == pytest.approx(3100.0)
    assert params["rck250_after_even_ps"] == pytest.approx(943.0)
    assert params["aperture_ps"] == pytest.approx(29.05)
    assert params["offset_e_mv"] == 8.67 and params["offset_o_mv"] == 10.68


def test_every_params_figure_has_a_source():
    sources = modelruns.params_sources(RECORDED["noise"])
    assert sorted(sources) == sorted(modelparams.NAMES)
    for name in ("offset_e_mv", "offset_o_mv"):
        assert sources[name].startswith("assumption")
    assert "rx_offset" in sources["offset_e_mv"]
    assert "the line at code 127" in sources["settle_ns"]
    assert "integration time" in sources["aperture_ps"] and "0.35 V" in sources["aperture_ps"]


# Resume figures of the model bench

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def recorded_results(*names):
    """Case results parsed from logs trimmed from a recorded resume case, counts and checks edited."""
    results = {}
    for name in names:
        text = (CASES / "model_resume" / f"{name}_log.txt").read_text()
        results[name] = logicsim.parse_log(text, name)
    return results


def test_resume_takes_the_greatest_count_in_either_order():
    bench = model_bench()
    cases = {"full": ("resume_full_hot", "resume_full_cold")}
    results = recorded_results("resume_full_hot", "resume_full_cold")
    assert bench.resume_figures(results, cases) == {"full": 231}
    swapped = {"full": ("resume_full_cold", "resume_full_hot")}
    assert bench.resume_figures(dict(reversed(list(results.items()))), swapped) == {"full": 231}


def test_a_failing_case_leaves_its_rate_out():
    bench = model_bench()
    results = recorded_results("resume_full_hot", "resume_full_cold", "resume_half_hot", "resume_half_cold")
    assert results["resume_half_hot"].figures["resume_word_clocks"] == 140
    assert not results["resume_half_hot"].passed
    figures = bench.resume_figures(results)
    assert figures == {"full": 231, "half": None}

    # The failing case alone, with a passing case of a greater count beside it
    results["resume_half_cold"] = results["resume_full_cold"]
    assert bench.resume_figures(results)["half"] is None


def test_a_case_without_a_count_leaves_its_rate_out():
    bench = model_bench()
    results = recorded_results("resume_full_hot", "resume_half_cold")
    assert "resume_word_clocks" not in results["resume_half_cold"].figures
    cases = {"half": ("resume_full_hot", "resume_half_cold")}
    assert bench.resume_figures(results, cases) == {"half": None}
    missing = {"half": ("resume_full_hot", "resume_half_hot")}
    assert bench.resume_figures(results, missing) == {"half": None}


def test_recorded_inputs_are_whole():
    for name in ("wake", "noise"):
        assert RECORDED[name], name
        assert all(math.isfinite(value) for value in RECORDED[name].values())
