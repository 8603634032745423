"""Tests of the reductions of the model's block runs and of the model bench's resume figures"""

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from rawhide import logicsim, modelparams, modelruns, spice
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
    assert params["step_fall_mv"][-1] == pytest.approx(-220.0, abs=1e-6)
    assert params["step_start_ps"] == pytest.approx(modelparams.STEP_START * 1e12)
    assert params["step_start_ps"] == pytest.approx(-300.0)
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


# Run lists

def fake_slew(temp):
    """Clock stage slew of the fake clock path runs, 10 % lower at 110 C than at -20 C."""
    return RECORDED["stage_slew"] * (1.0 - 0.1 * (temp + 20.0) / 130.0)


def fake_flips(temp, clock_edges):
    """Flips of a fake scan: the even slicer's rising edge follows the even clock's rise, each falling
    edge flips 4 ps after the rising one and the odd slicer 3 ps after the even one."""
    rise_e = 16e-12 + 0.01e-12 * temp + 0.1 * clock_edges["rise_e"]
    return {("e", "rise"): rise_e, ("e", "fall"): rise_e + 4e-12,
            ("o", "rise"): rise_e + 3e-12 + 0.1 * (clock_edges["rise_o"] - clock_edges["rise_e"]),
            ("o", "fall"): rise_e + 7e-12}


class FakeRuns:
    """Block runs with known results, each clock path 35 ps slower for every 100 C, and a record of calls."""

    def __init__(self):
        self.calls = []
        self.clock_edges = {}

    def install(self, monkeypatch):
        for name in ("clock_path_run", "source_offset", "sampling_scan", "step_run", "demux_run", "wake_run",
                     "noise_run"):
            monkeypatch.setattr(modelparams, name, getattr(self, name))

    def clock_path_run(self, corner, workdir, netlist_text=None):
        self.calls.append(("clock_path", corner.temp))
        path = clock_path(2000.0 + 0.35 * corner.temp)
        edges = {edge: 40e-12 + 0.1e-12 * corner.temp for edge in ("rise_e", "fall_e", "rise_o", "fall_o")}
        return {**path, **edges, "stage_slew": fake_slew(corner.temp), "cpu_s": 150.0}

    def source_offset(self, corner, workdir, netlist_text=None):
        self.calls.append(("source_offset", corner.temp))
        result = {f"{part}_{chain}": 5e-12 for part in ("receiver", "load") for chain in "eo"}
        result.update({f"offset_{chain}": 10e-12 for chain in "eo"})
        result.update({edge: 40e-12 for edge in ("rise_e", "fall_e", "rise_o", "fall_o")})
        return {**result, "cpu_s": 170.0}

    def sampling_scan(self, corner, workdir, clock_edges, netlist_text=None):
        self.calls.append(("scan", corner.temp))
        self.clock_edges[corner.temp] = dict(clock_edges)
        return fake_flips(corner.temp, clock_edges), 110.0

    def step_run(self, corner, workdir, netlist_text=None):
        self.calls.append(("step", corner.temp))
        step = small_runs()[3]
        return {**step, "level_high": 0.11, "crossing_skew": 1e-12, "cpu_s": 98.0}

    def demux_run(self, corner, workdir, clock_edges, netlist_text=None):
        self.calls.append(("demux", corner.temp))
        return {"rck250_after_even": 943e-12, "cpu_s": 43.0}

    def wake_run(self, corner, workdir, netlist_text=None):
        self.calls.append(("wake", corner.temp))
        return {**RECORDED["wake"], "cpu_s": 78.0}

    def noise_run(self, corner, workdir, netlist_text=None):
        self.calls.append(("noise", corner.temp))
        return {**RECORDED["noise"], "cpu_s": 29.0}


def fake_corner(tmp_path, name, temp):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("* fake\n")
    return spice.Corner(name, "tt", 1.2, temp, header, tmp_path / "cells.spice", tmp_path, "1")


@pytest.mark.parametrize("name, temp, model_clock_runs", [("tt", 27.0, 3), ("ss_hot", 110.0, 2)])
def test_lane_list_runs_the_corner_temperature_only(monkeypatch, tmp_path, name, temp, model_clock_runs):
    log(f"run lists at {name}: the model's and the lane's")
    results = {}
    for runs in ("model", "lane"):
        fake = FakeRuns()
        fake.install(monkeypatch)
        params, sources, cpu = modelruns.block_runs(fake_corner(tmp_path / runs, name, temp), tmp_path / runs,
                                                    "", jobs=1, runs=runs)
        results[runs] = (params, sources, cpu, fake.calls)
        log(f"{runs}: {len(fake.calls)} runs, {sum(cpu.values()):.0f} CPU s")
    model, lane = results["model"], results["lane"]

    # Count the runs of each list
    assert sum(1 for call in model[3] if call[0] == "clock_path") == model_clock_runs
    assert sum(1 for call in model[3] if call[0] == "scan") == model_clock_runs
    assert [call for call in lane[3] if call[0] in ("clock_path", "scan")] == [("clock_path", temp), ("scan", temp)]
    assert sorted(set(model[3]) - set(lane[3])) == sorted(
        {call for call in model[3] if call[0] in ("clock_path", "scan") and call[1] != temp})
    assert sum(lane[2].values()) == pytest.approx(sum(model[2].values()) - (model_clock_runs - 1) * 260.0)

    # Compare the params at the corner's temperature and the ends
    assert lane[0]["temperatures_c"] == model[0]["temperatures_c"]
    for chain in "eo":
        corner_table = model[0][f"clock_{chain}_ps_corner"]
        assert np.array_equal(lane[0][f"clock_{chain}_ps_corner"], corner_table)
        for end in ("cold", "hot"):
            assert np.array_equal(lane[0][f"clock_{chain}_ps_{end}"], corner_table)
        assert np.allclose(lane[0][f"instant_{chain}_ps"], model[0][f"instant_{chain}_ps"][1])
    assert not np.array_equal(model[0]["clock_e_ps_cold"], model[0]["clock_e_ps_hot"])
    for other in ("step_rise_mv", "settle_ns", "aperture_ps", "rck250_after_even_ps", "noise_rms_mv"):
        assert np.array_equal(lane[0][other], model[0][other])

    # Say in the sources what was not measured
    assert "not measured by the lane bench" in lane[1]["clock_o_ps_hot"]
    assert "not measured" not in model[1]["clock_o_ps_hot"]


def test_model_list_gives_the_known_figures_of_the_fake_runs(monkeypatch, tmp_path):
    fake = FakeRuns()
    fake.install(monkeypatch)
    params, _, _ = modelruns.block_runs(fake_corner(tmp_path, "tt", 27.0), tmp_path, "", jobs=1, runs="model")

    # Scan clocks: the lane's 40 ps edges scaled by each temperature's clock path run against the corner's
    for temp in (-20.0, 27.0, 110.0):
        scale = (40e-12 + 0.1e-12 * temp) / (40e-12 + 2.7e-12)
        assert fake.clock_edges[temp]["rise_e"] == pytest.approx(40e-12 * scale, rel=1e-12)
        assert fake.clock_edges[temp]["fall_o"] == pytest.approx(40e-12 * scale, rel=1e-12)

    # Instants: the mean of the rising and the falling flip of each slicer at each temperature
    expected_e = [16.0 + 0.01 * temp + 0.1 * 40.0 * (40.0 + 0.1 * temp) / 42.7 + 2.0 for temp in (-20.0, 27.0, 110.0)]
    assert params["instant_e_ps"] == pytest.approx(expected_e, abs=1e-9)
    assert params["instant_o_ps"] == pytest.approx(np.array(expected_e) + 3.0, abs=1e-9)

    # Jitter over the corner run's slew, not the cold or the hot one's
    noise = RECORDED["noise"]
    jitter = math.hypot(noise["clock_stage_rms"] / fake_slew(27.0), noise["line_jitter"])
    assert params["jitter_rms_ps"] == pytest.approx(jitter * 1e12, rel=1e-12)
    assert params["noise_rms_mv"] == pytest.approx(RECORDED["noise_rms_mv"], abs=1e-6)
    assert params["settle_ns"] == pytest.approx(RECORDED["settle_worst"] * 1e9, rel=1e-12)
    assert params["rck250_after_even_ps"] == pytest.approx(943.0)
    assert params["aperture_ps"] == pytest.approx(noise["integration_time"] * 1e12)
    assert params["clock_e_ps_cold"][0] == pytest.approx(2000.0 - 7.0 + 10.0)
    assert params["clock_o_ps_hot"][0] == pytest.approx(2000.0 + 38.5 + 3.0 + 10.0)


class TimedRuns(FakeRuns):
    """Fake runs whose clock path runs each take 150 CPU seconds and one more for every degree."""

    def clock_path_run(self, corner, workdir, netlist_text=None):
        return dict(super().clock_path_run(corner, workdir, netlist_text), cpu_s=150.0 + corner.temp)


def expected_printed():
    """Every figure that the model list prints on the fake runs at tt, as text."""
    noise = RECORDED["noise"]
    figures = {}
    temperatures = dict(zip(modelparams.TEMPERATURE_NAMES, (-20.0, 27.0, 110.0)))
    for name, temp in temperatures.items():
        figures[f"clock_code0_e_ps_{name}"] = (2000.0 + 0.35 * temp, 2)
        figures[f"clock_code0_o_ps_{name}"] = (2003.0 + 0.35 * temp, 2)
        figures[f"clock_rise_e_ps_{name}"] = (40.0 + 0.1 * temp, 2)
        figures[f"clock_rise_o_ps_{name}"] = (40.0 + 0.1 * temp, 2)
        edges = {edge: 40e-12 * (40.0 + 0.1 * temp) / 42.7 for edge in modelruns.CLOCK_EDGES}
        for (slicer, direction), value in fake_flips(temp, edges).items():
            figures[f"instant_{slicer}_{direction}_ps_{name}"] = (value * 1e12, 2)
    for chain in "eo":
        figures[f"clock_drift_{chain}_ps"] = (0.35 * 130.0, 2)
        figures[f"receiver_offset_{chain}_ps"] = (5.0, 2)
        figures[f"load_offset_{chain}_ps"] = (5.0, 2)
        figures[f"source_offset_{chain}_ps"] = (10.0, 2)
        figures[f"lane_clock_rise_{chain}_ps"] = (40.0, 2)
    figures.update({
        "rck250_after_even_ps": (943.0, 2), "level_low_mv": (-110.0, 2), "level_high_mv": (110.0, 2),
        "lane_latency_ps": (3100.0, 2), "step_crossing_skew_ps": (1.0, 2),
        "rx_noise_mv": (noise["rx_input_rms"] * 1e3, 4), "rx_gain": (noise["rx_gain"], 3),
        "slicer_noise_input_mv": (noise["slicer_input_rms"] * 1e3, 4),
        "slicer_noise_pad_mv": (noise["slicer_pad_rms"] * 1e3, 4),
        "slicer_integration_ps": (noise["integration_time"] * 1e12, 1),
        "clock_stage_noise_mv": (noise["clock_stage_rms"] * 1e3, 4),
        "clock_stage_slew_v_per_ns": (fake_slew(27.0) * 1e-9, 3),
        "clock_receiver_jitter_ps": (noise["clock_stage_rms"] / fake_slew(27.0) * 1e12, 4),
        "line_stage_noise_mv": (noise["line_stage_rms"] * 1e3, 4),
        "line_stage_slew_v_per_ns": (noise["line_slew"] * 1e-9, 3),
        "line_jitter_ps": (noise["line_jitter"] * 1e12, 4),
    })
    for name, value in RECORDED["wake"].items():
        if name != "cpu_s":
            figures[f"wake_{name}_ns"] = (value * 1e9, 2)
    return {name: f"{value:.{digits}f}" for name, (value, digits) in figures.items()}


def test_model_list_prints_the_known_figures_of_the_fake_runs(monkeypatch, tmp_path, capsys):
    fake = TimedRuns()
    fake.install(monkeypatch)
    _, _, cpu = modelruns.block_runs(fake_corner(tmp_path, "tt", 27.0), tmp_path, "", jobs=1, runs="model")
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    printed = dict(line.split(" = ") for line in lines)
    assert len(printed) == len(lines)
    assert printed == expected_printed()
    assert {name: cpu[name] for name in cpu if name.startswith("clock_path")} == {
        "clock_path_cold": 130.0, "clock_path_corner": 177.0, "clock_path_hot": 260.0}


def test_temperature_check_needs_three_runs():
    with pytest.raises(SamplingError, match="2 clock path runs, three temperatures expected"):
        modelruns.check_temperature(three_paths()[:2])
    with pytest.raises(SamplingError, match="4 clock path runs"):
        modelruns.check_temperature(three_paths() + three_paths()[:1])


def test_temperature_check_refuses_a_nan_delay():
    paths = three_paths()
    paths[1]["delay_e"] = paths[1]["delay_e"].copy()
    paths[1]["delay_e"][0] = np.nan
    with pytest.raises(SamplingError, match="clock path e holds a delay that is not finite"):
        modelruns.check_temperature(paths)


def test_settle_and_offsets_take_zero():
    assert modelruns.settle_worst({"driver": 0.0, "receiver": 0.0, "cpu_s": 4.0}) == 0.0
    assert modelruns.slicer_offsets(0.0, 0.5) == {"offset_e_mv": 0.0, "offset_o_mv": 0.5}
    assert modelruns.slicer_offsets(0.5, 0.0) == {"offset_e_mv": 0.5, "offset_o_mv": 0.0}


def test_scan_clock_edges_follow_temperature():
    lane = {"rise_e": 40e-12, "fall_e": 44e-12, "rise_o": 41e-12, "fall_o": 45e-12}
    cold = {"rise_e": 36e-12, "fall_e": 44e-12, "rise_o": 41e-12, "fall_o": 50e-12}
    corner = {"rise_e": 40e-12, "fall_e": 40e-12, "rise_o": 41e-12, "fall_o": 45e-12}
    edges = modelruns.scan_clock_edges(lane, cold, corner)
    assert edges == pytest.approx({"rise_e": 36e-12, "fall_e": 48.4e-12, "rise_o": 41e-12, "fall_o": 50e-12},
                                  rel=1e-12)
    assert modelruns.scan_clock_edges(lane, corner, corner) == pytest.approx(lane, rel=1e-12)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -40e-12])
def test_scan_clock_edges_need_positive_times(bad):
    lane = {edge: 40e-12 for edge in modelruns.CLOCK_EDGES}
    path = dict(lane, fall_o=bad)
    with pytest.raises(SamplingError, match="clock edge fall_o"):
        modelruns.scan_clock_edges(lane, path, lane)
    with pytest.raises(SamplingError, match="clock edge fall_o"):
        modelruns.scan_clock_edges(lane, lane, path)
    with pytest.raises(SamplingError, match="clock edge fall_o"):
        modelruns.scan_clock_edges(path, lane, lane)


def test_slicer_instants_take_both_flips_of_each_slicer():
    found = {("e", "rise"): 10e-12, ("e", "fall"): 16e-12, ("o", "rise"): 21e-12, ("o", "fall"): 13e-12}
    assert modelruns.slicer_instants(found) == pytest.approx({"e": 13e-12, "o": 17e-12}, rel=1e-12)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf")])
def test_slicer_instants_need_both_flips(bad):
    found = {("e", "rise"): 10e-12, ("e", "fall"): 16e-12, ("o", "rise"): 21e-12, ("o", "fall"): bad}
    if bad is None:
        del found[("o", "fall")]
    with pytest.raises(SamplingError, match="slicer o: the scan gave no instant"):
        modelruns.slicer_instants(found)


def test_unknown_run_list_fails(tmp_path):
    with pytest.raises(ValueError, match="run list"):
        modelruns.run_temperatures(fake_corner(tmp_path, "tt", 27.0), "edges")
    with pytest.raises(ValueError, match="run list"):
        modelruns.params_sources(RECORDED["noise"], "edges")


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


def test_resume_cases_build_at_og(tmp_path, monkeypatch, capsys):
    print("resume cases: four recorded logs on a stand-in build")
    bench = model_bench()
    builds = []

    def compile_bench(workdir, simulator="icarus", top="bond_tb", parameters=None, sources=None, level="-O1"):
        builds.append((simulator, parameters, level))
        return logicsim.Build(simulator, Path("bench"), Path(workdir), 90.0)

    def run_case(build, case, params_path=None, workdir=None, plusargs=None):
        return recorded_results(case)[case]

    monkeypatch.setattr(logicsim, "compile_bench", compile_bench)
    monkeypatch.setattr(logicsim, "run_case", run_case)
    bench.resume_counts(tmp_path / "params.txt", tmp_path)
    out = capsys.readouterr().out
    assert builds == [("verilator", {"SEED": 1}, "-Og")]
    assert "compiling the two-die testbench in Verilator at -Og" in out
    assert "resume_full_word_clocks = 231" in out
    assert "resume_half_word_clocks" not in out.replace("resume_half_word_clocks not printed", "")
    for case in ("resume_full_hot", "resume_full_cold", "resume_half_hot"):
        assert f"resume case {case}:" in out


def test_recorded_inputs_are_whole():
    for name in ("wake", "noise"):
        assert RECORDED[name], name
        assert all(math.isfinite(value) for value in RECORDED[name].values())


# Params figures of the model bench

def distinct_params():
    """Params whose every figure differs from the others, so that a wrong index shows."""
    codes = np.arange(modelparams.CODES)
    params = {"temperatures_c": np.array([-20.0, 27.0, 110.0])}
    for chain_index, chain in enumerate("eo"):
        for name_index, name in enumerate(modelparams.TEMPERATURE_NAMES):
            params[f"clock_{chain}_ps_{name}"] = 2000.0 + 1000.0 * name_index + 0.5 * chain_index + codes
    params["instant_e_ps"] = np.array([16.25, 17.5, 19.75])
    params["instant_o_ps"] = np.array([15.0, 16.125, 17.375])
    params["step_rise_mv"] = np.linspace(0.0, 220.1234, 600)
    params["step_fall_mv"] = np.linspace(0.0, -210.5678, 601)
    for index, name in enumerate(name for name in modelparams.NAMES if name not in params):
        params[name] = 1.0 + index + 0.0625
    return params


def test_model_bench_prints_every_params_figure(capsys):
    bench = model_bench()
    params = distinct_params()
    bench.print_params(params)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["temperatures_c_cold"] == "-20.00"
    assert printed["temperatures_c_hot"] == "110.00"
    for code in modelparams.RULE_CODES:
        assert printed[f"clock_e_ps_cold_{code}"] == f"{2000.0 + code:.2f}"
        assert printed[f"clock_o_ps_hot_{code}"] == f"{4000.5 + code:.2f}"
    assert not any(name.startswith("clock_") and name.endswith("_3") for name in printed)
    assert printed["instant_e_ps_corner"] == "17.50"
    assert printed["instant_o_ps_hot"] == "17.38"
    assert printed["step_rise_mv_final"] == "220.123"
    assert printed["step_rise_mv_samples"] == "600"
    assert printed["step_fall_mv_final"] == "-210.568"
    assert printed["step_fall_mv_samples"] == "601"
    for name in modelparams.NAMES:
        if np.size(params[name]) == 1:
            assert printed[name] == f"{params[name]:.3f}", name
    singles = sum(1 for name in modelparams.NAMES if np.size(params[name]) == 1)
    assert len(printed) == 3 + 6 * len(modelparams.RULE_CODES) + 6 + 4 + singles
