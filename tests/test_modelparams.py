# Lane model parameters

import dataclasses
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from rawhide import clockpath, datapath, lanedeck, modelparams
from rawhide.modelparams import ParamsError

CASES = Path(__file__).resolve().parent / "cases"


def good_params():
    codes = np.arange(modelparams.CODES)
    params = {"temperatures_c": [-20, 27, 110]}
    for chain, skew in (("e", 0.0), ("o", 1.5)):
        for name, scale in zip(modelparams.TEMPERATURE_NAMES, (0.92, 1.0, 1.08)):
            params[f"clock_{chain}_ps_{name}"] = scale * (2000.0 + 10.5 * codes) + skew
    params["instant_e_ps"] = [16.0, 17.5, 19.0]
    params["instant_o_ps"] = [15.0, 16.0, 17.0]
    grid = np.arange(600)
    params["step_start_ps"] = -100
    params["step_rise_mv"] = 220.0 / (1 + np.exp(-(grid - 100) / 20.0))
    params["step_fall_mv"] = -210.0 / (1 + np.exp(-(grid - 102) / 21.0))
    params["level_low_mv"] = -110.0
    params["offset_e_mv"] = 2.5
    params["offset_o_mv"] = 3.0
    params["noise_rms_mv"] = 0.8
    params["jitter_rms_ps"] = 1.2
    params["settle_ns"] = 350.0
    params["lane_latency_ps"] = 3100.0
    params["rck250_after_even_ps"] = 943.0
    params["aperture_ps"] = 29.0
    return params


def sources():
    return {name: f"source of {name}" for name in modelparams.NAMES}


def write_good(path):
    modelparams.write_params(path, good_params(), "tt", "tests/test_modelparams.py", sources())
    return path


def edit_line(path, name, change):
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.split(" ", 1)[0] == name:
            lines[index] = change(line)
            break
    else:
        raise AssertionError(f"no line {name}")
    path.write_text("\n".join(lines) + "\n")


def test_round_trip(tmp_path):
    print("params: write and read back")
    path = write_good(tmp_path / "params.txt")
    first = path.read_text().splitlines()[0]
    assert first.startswith("#") and "tt" in first and "tests/test_modelparams.py" in first
    params = modelparams.read_params(path)
    for name, values in good_params().items():
        assert np.allclose(params[name], np.atleast_1d(values), rtol=1e-5, atol=1e-4), name
    assert params["step_rise_mv"].size == 600


def test_every_line_has_its_source(tmp_path):
    text = write_good(tmp_path / "params.txt").read_text().splitlines()
    for name in modelparams.NAMES:
        index = next(i for i, line in enumerate(text) if line.startswith(name + " "))
        assert text[index - 1] == f"# source of {name}"


def test_writer_needs_every_source(tmp_path):
    incomplete = sources()
    del incomplete["jitter_rms_ps"]
    with pytest.raises(ParamsError, match="jitter_rms_ps"):
        modelparams.write_params(tmp_path / "p.txt", good_params(), "tt", "test", incomplete)


# A file written before a figure existed must fail
@pytest.mark.parametrize("name", ["settle_ns", "rck250_after_even_ps", "aperture_ps"])
def test_missing_name_fails(tmp_path, name):
    path = write_good(tmp_path / "params.txt")
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith(name + " ")) + "\n")
    with pytest.raises(ParamsError, match=f"missing {name}"):
        modelparams.read_params(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="missing params file"):
        modelparams.read_params(tmp_path / "none.txt")


def test_wrong_count_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    edit_line(path, "clock_o_ps_hot", lambda line: re.sub(r" 128 ", " 127 ", line, count=1))
    with pytest.raises(ParamsError, match="count says 127"):
        modelparams.read_params(path)


def test_short_table_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    edit_line(path, "instant_e_ps", lambda line: "instant_e_ps 2 16 17.5")
    with pytest.raises(ParamsError, match="instant_e_ps holds 2 numbers, 3 expected"):
        modelparams.read_params(path)


def test_garbled_number_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    edit_line(path, "clock_e_ps_corner", lambda line: line.replace(" 2021", " 2O21", 1))
    with pytest.raises(ParamsError, match="garbled number"):
        modelparams.read_params(path)


def test_not_a_number_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    edit_line(path, "noise_rms_mv", lambda line: "noise_rms_mv 1 nan")
    with pytest.raises(ParamsError, match="not finite"):
        modelparams.read_params(path)


def test_unit_in_name_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    edit_line(path, "settle_ns", lambda line: line.replace("settle_ns", "settle_us"))
    with pytest.raises(ParamsError, match="wrong unit, settle_ns expected"):
        modelparams.read_params(path)


def test_delays_in_ns_fail(tmp_path):
    params = good_params()
    params["clock_e_ps_cold"] = params["clock_e_ps_cold"] * 1e-3
    path = tmp_path / "params.txt"
    with pytest.raises(ParamsError, match="clock_e_ps_cold lies outside"):
        modelparams.write_params(path, params, "tt", "test", sources())


def test_steps_in_volts_fail(tmp_path):
    params = good_params()
    params["step_rise_mv"] = params["step_rise_mv"] * 1e-3
    params["step_fall_mv"] = params["step_fall_mv"] * 1e-3
    with pytest.raises(ParamsError, match="settles below"):
        modelparams.check_params(params)


def test_fall_step_in_volts_fails():
    params = good_params()
    params["step_fall_mv"] = params["step_fall_mv"] * 1e-3
    with pytest.raises(ParamsError, match="settles below"):
        modelparams.check_params(params)


def test_swapped_steps_fail():
    params = good_params()
    params["step_rise_mv"], params["step_fall_mv"] = params["step_fall_mv"], params["step_rise_mv"]
    with pytest.raises(ParamsError, match="wrong unit or sign"):
        modelparams.check_params(params)


def test_temperatures_out_of_order_fail():
    params = good_params()
    params["temperatures_c"] = [110, 27, -20]
    with pytest.raises(ParamsError, match="cold to hot"):
        modelparams.check_params(params)


def test_name_given_twice_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    path.write_text(path.read_text() + "offset_e_mv 1 0\n")
    with pytest.raises(ParamsError, match="given twice"):
        modelparams.read_params(path)


def test_synthetic_file_of_the_model_reads():
    params = modelparams.read_params(CASES / "lane_params_synthetic.txt")
    assert params["clock_e_ps_corner"].size == 128


def test_sample_delay_interpolates_in_temperature():
    params = good_params()
    corner = modelparams.sample_delay(params, "e", 10, 27)
    assert corner == pytest.approx(2105.0 - 17.5)
    hot = modelparams.sample_delay(params, "e", 10, 110)
    assert hot == pytest.approx(1.08 * 2105.0 - 19.0)
    middle = modelparams.sample_delay(params, "o", 0, 68.5)
    assert middle == pytest.approx(0.5 * ((2001.5 - 16.0) + (1.08 * 2000 + 1.5 - 17.0)))


def test_sample_delay_with_the_corner_at_an_end():
    # The corner's table lies 30 ps off the line from cold to hot, so that a delay taken from it
    # or through it differs from the line's by 15 ps or more
    params = good_params()
    params["temperatures_c"] = [-20, -20, 110]
    params["clock_e_ps_corner"] = params["clock_e_ps_corner"] + 30.0
    for celsius in (45.0, 80.0):
        value = modelparams.sample_delay(params, "e", 0, celsius)
        share = (celsius + 20.0) / 130.0
        expected = (0.92 * 2000 - 16.0) + share * ((1.08 * 2000 - 19.0) - (0.92 * 2000 - 16.0))
        assert value == pytest.approx(expected, abs=1e-9)


# Code rule

def rule_line(both=23.0, pair=0.05, triple=0.0):
    """Delays of a line that the rule holds exactly, plus TRIPLE ps wherever bits 0, 1 and 2 are all set."""
    codes = np.arange(128)
    highs = np.array([2000.0, 2170.0, 2345.0, 2530.0, 2700.0, 2880.0, 3050.0, 3230.0])
    weights = np.array([10.0, 19.0, 41.0, 80.0])
    bits = (codes[:, None] >> np.arange(4)) & 1
    low = codes % 16
    pairs = low ** 2 - bits @ np.array([1.0, 4.0, 16.0, 64.0])
    delays = highs[codes // 16] + bits @ weights + pair * pairs + both * bits[:, 3] * ((codes >> 4) & 1)
    return delays + triple * (bits[:, :3].sum(axis=1) == 3)


def test_rule_meets_a_line_of_its_own_form():
    print("rule: a line with pair terms and a bit 3 and 4 term, built from the rule codes in run order")
    delays = rule_line()
    codes = list(modelparams.RULE_CODES)
    table = modelparams.code_rule(codes, delays[codes])
    assert table == pytest.approx(delays, abs=1e-9)
    assert table[3] == pytest.approx(2000.0 + 10.0 + 19.0 + 0.05 * 4)
    assert table[24] == pytest.approx(2170.0 + 80.0 + 23.0)
    assert table[8] == pytest.approx(2080.0)
    assert table[57] == pytest.approx(2530.0 + 10.0 + 80.0 + 0.05 * 16 + 23.0)
    assert table[127] == pytest.approx(delays[127])
    shuffled = codes[::-1]
    assert modelparams.code_rule(shuffled, delays[shuffled]) == pytest.approx(delays, abs=1e-9)


def test_rule_error_of_a_known_miss():
    print("rule error: 6 ps more wherever bits 0, 1 and 2 are set, which only code 15 of the rule holds")
    delays = rule_line(triple=6.0)
    error, code = modelparams.rule_error(np.arange(128), delays)

    # Spread the 6 ps of code 15 over its 140 unit products
    # Code 7 holds 28 of them and misses the rest.
    assert code == 7
    assert error == pytest.approx(6.0 - 6.0 * 28 / 140)
    assert modelparams.rule_error(np.arange(128), rule_line())[0] == pytest.approx(0.0, abs=1e-9)


def test_rule_error_picks_the_worst_in_both_orders():
    print("rule error: a miss of 4 ps at code 37 and of 9 ps at code 90, then swapped")
    delays = rule_line()
    bent = delays.copy()
    bent[37] += 4.0
    bent[90] -= 9.0
    assert modelparams.rule_error(np.arange(128), bent) == (pytest.approx(9.0), 90)
    bent[37] += 8.0
    assert modelparams.rule_error(np.arange(128), bent) == (pytest.approx(12.0), 37)


def test_rule_needs_every_rule_code():
    delays = rule_line()
    codes = [code for code in modelparams.RULE_CODES if code != 15]
    with pytest.raises(ParamsError, match="15"):
        modelparams.code_rule(codes, delays[codes])
    codes = list(modelparams.RULE_CODES)
    garbled = delays[codes]
    garbled[6] = np.nan
    with pytest.raises(ParamsError, match="not a number"):
        modelparams.code_rule(codes, garbled)


def read_sweep(name):
    path = CASES / name
    rows = [line.split(",") for line in path.read_text().splitlines()[2:]]
    table = np.array([[float(field) for field in row] for row in rows])
    assert table.shape == (128, 3) and np.array_equal(table[:, 0], np.arange(128))
    return table[:, 1], table[:, 2]


@pytest.mark.parametrize("name, worst, code, step, table_step", [
    ("deskew_delays_tt.csv", 3.31, 27, 17.59, 18.66),
    ("deskew_delays_ss_hot.csv", 7.93, 107, 28.16, 32.91),
])
def test_rule_against_a_recorded_sweep(name, worst, code, step, table_step):
    print(f"rule: every code of the deskew bench's sweep in {name} from the rule codes")
    even, odd = read_sweep(name)
    errors = [modelparams.rule_error(np.arange(128), delays) for delays in (even, odd)]
    found = max(errors)
    assert found[0] == pytest.approx(worst, abs=0.01)
    assert found[1] == code
    largest = max(np.abs(np.diff(even)).max(), np.abs(np.diff(odd)).max())
    assert largest == pytest.approx(step, abs=0.01)
    assert found[0] / largest < 0.5

    # The budget's quantisation comes from the largest step of the rule's table
    codes = list(modelparams.RULE_CODES)
    tables = [modelparams.code_rule(codes, delays[codes]) for delays in (even, odd)]
    assert max(np.abs(np.diff(table)).max() for table in tables) == pytest.approx(table_step, abs=0.01)

    # The sum of the bit weights alone misses by 40 ps and more at code 127
    weights = np.array([even[1 << bit] - even[0] for bit in range(7)])
    summed = even[0] + ((np.arange(128)[:, None] >> np.arange(7)) & 1) @ weights
    assert np.abs(summed - even)[127] > 40.0


def deskew_bench():
    spec = importlib.util.spec_from_file_location("deskew_bench", CASES.parent.parent / "benches" / "deskew.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sweep_result(even, odd):
    result = {"codes": list(range(128)), "delay_e_ps": even, "delay_o_ps": odd}
    result.update(clockpath.summarize(even * 1e-12, odd * 1e-12))
    return result


def test_deskew_bench_rule_figures_of_a_recorded_sweep():
    print("deskew bench: rule error of the recorded tt sweep in ps and in its largest step, both orders")
    bench = deskew_bench()
    even, odd = read_sweep("deskew_delays_tt.csv")
    for first, second, chain in ((even, odd, "e"), (odd, even, "o")):
        figures = bench.rule_figures(sweep_result(first, second))
        assert figures["rule_error_ps"] == pytest.approx(3.31, abs=0.01)
        assert figures["chains"][chain][1] == 27
        assert figures["rule_error_steps"] == pytest.approx(3.31 / 17.59, abs=0.001)


def test_deskew_bench_rule_figures_fail_on_a_garbled_sweep():
    bench = deskew_bench()
    even, odd = read_sweep("deskew_delays_tt.csv")
    garbled = even.copy()
    garbled[40] = np.nan
    with pytest.raises(ParamsError):
        bench.rule_figures({**sweep_result(even, odd), "delay_e_ps": garbled})
    with pytest.raises(ParamsError, match="15"):
        bench.rule_figures({**sweep_result(even[:15], odd[:15]), "codes": list(range(15))})
    with pytest.raises(ParamsError, match="no scale"):
        bench.rule_figures({**sweep_result(even, odd), "step_ps": 0.0})


def test_temperature_header(tmp_path):
    @dataclasses.dataclass
    class Simple:
        name: str
        header: Path
        temp: float
    base = Simple("tt", tmp_path / "header.spice", 27.0)
    moved = modelparams.at_temperature(base, -20, tmp_path)
    lines = moved.header.read_text().splitlines()
    assert lines[1] == f".include {base.header}"
    assert lines[2] == ".temp -20"
    assert moved.temp == -20.0 and base.temp == 27.0


# Measurements

def test_flip_point_known_answer():
    offsets = np.arange(-10, 30, 2) * 1e-12
    seen = offsets > 13e-12
    assert modelparams.flip_point(offsets, seen, "t") == pytest.approx(13e-12, abs=1e-16)
    order = np.arange(len(offsets))[::-1]
    assert modelparams.flip_point(offsets[order], seen[order], "t") == pytest.approx(13e-12, abs=1e-16)


def test_flip_point_fails_outside_the_scan():
    offsets = np.arange(5) * 1e-12
    with pytest.raises(datapath.SamplingError, match="took every step"):
        modelparams.flip_point(offsets, np.ones(5, bool), "t")
    with pytest.raises(datapath.SamplingError, match="missed every step"):
        modelparams.flip_point(offsets, np.zeros(5, bool), "t")
    with pytest.raises(datapath.SamplingError, match="more than once"):
        modelparams.flip_point(offsets, np.array([0, 1, 0, 1, 1], bool), "t")


def test_scan_plan_places_each_edge_by_its_offset():
    offsets = np.array([-4e-12, 0.0, 6e-12])
    sources, tests = modelparams.scan_plan(offsets, start=5e-9)
    assert len(tests) == 12 and len(sources) == 12
    assert [test[:2] for test in tests[:2]] == [("e", "rise"), ("o", "fall")]
    assert [test[:2] for test in tests[6:8]] == [("o", "rise"), ("e", "fall")]
    for source, (_, _, clock, offset) in zip(sources, tests):
        assert clock - source == pytest.approx(offset + modelparams.SOURCE_LEAD, abs=1e-16)
    assert tests[1][2] - tests[0][2] == pytest.approx(0.5e-9)
    assert np.all(np.diff(sources) > 0)


def test_edge_time_of_a_ramp():
    time = np.arange(0, 4e-9, 1e-12)
    vdd = 1.2
    ramp = 100e-12
    wave = np.clip((time - 1e-9) / ramp, 0, 1) * vdd - np.clip((time - 2.5e-9) / (2 * ramp), 0, 1) * vdd
    assert modelparams.edge_time(time, wave, vdd, 0.0) == pytest.approx(60e-12, abs=1e-12)
    assert modelparams.edge_time(time, wave, vdd, 0.0, rising=False) == pytest.approx(120e-12, abs=1e-12)


def test_crossing_slew():
    time = np.arange(0, 4e-9, 1e-12)
    wave = 0.3 * np.sin(2 * np.pi * 1e9 * time + 0.1)
    slew = modelparams.crossing_slew(time, wave, 0.0)
    assert slew == pytest.approx(0.3 * 2 * np.pi * 1e9, rel=1e-3)


def synthetic_steps(fall_swing):
    time = np.arange(0, 22e-9, 1e-12)
    boundary = 5e-9
    spacing = 16 * modelparams.UI
    rise_at, fall_at = boundary + 4e-12, boundary + spacing - 4e-12

    def edge(at):
        return 0.5 * (1 + np.tanh((time - at) / 30e-12))
    diff = -0.1 + 0.2 * edge(rise_at) - fall_swing * edge(fall_at)
    return time, diff, rise_at, fall_at, spacing, boundary


def test_step_responses_known_answer():
    time, diff, rise_at, fall_at, spacing, boundary = synthetic_steps(0.1996)
    steps, levels, found, mismatch = modelparams.step_responses(time, diff, rise_at, fall_at, spacing)
    assert found == pytest.approx(boundary, abs=1e-15)
    assert levels["rise"] == pytest.approx(-0.1, abs=1e-6)
    assert levels["fall"] == pytest.approx(0.1, abs=1e-6)
    assert mismatch == pytest.approx(0.0004, abs=1e-6)
    start = int(round(-modelparams.STEP_START / 1e-12))
    assert steps["rise"][start + 4] == pytest.approx(0.1, abs=1e-4)
    assert steps["fall"][start - 4] == pytest.approx(-0.0998, abs=1e-4)
    assert steps["rise"][-1] == pytest.approx(0.1998, abs=1e-6)
    assert steps["fall"][-1] == pytest.approx(-0.1998, abs=1e-6)
    assert steps["rise"][-modelparams.STEP_BEND - 1] == pytest.approx(0.2, abs=1e-6)


def test_step_swings_far_apart_fail():
    time, diff, rise_at, fall_at, spacing, _ = synthetic_steps(0.19)
    with pytest.raises(datapath.SamplingError, match="apart in swing"):
        modelparams.step_responses(time, diff, rise_at, fall_at, spacing)


def test_settle_time_of_an_exponential():
    time = np.arange(0, 2e-6, 0.1e-9)
    start = 20e-9
    wave = 0.6 - 0.1 * np.exp(-np.clip(time - start, 0, None) / 50e-9)
    found = modelparams.settle_time(time, wave, 10e-3, start=start)
    assert 50e-9 * np.log(10) <= found < 50e-9 * np.log(10) + 0.1e-9
    rising = 0.6 + 0.1 * np.exp(-np.clip(time - start, 0, None) / 100e-9)
    found = modelparams.settle_time(time, rising, 10e-3, start=start)
    assert 100e-9 * np.log(10) <= found < 100e-9 * np.log(10) + 0.1e-9


def test_settle_time_fails_while_moving():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(datapath.SamplingError, match="still moves"):
        modelparams.settle_time(time, time * 1e5, 10e-3)


def square_clock(time, edges_up, edges_down, vdd, ramp=40e-12):
    """A clock from lists of rising and falling 50 % times, with linear ramps."""
    wave = np.zeros_like(time)
    for up in edges_up:
        wave += np.clip((time - up) / ramp + 0.5, 0, 1)
    for down in edges_down:
        wave -= np.clip((time - down) / ramp + 0.5, 0, 1)
    return wave * vdd


def test_folded_delay_known_answer():
    time = np.arange(0, 12e-9, 1e-12)
    vdd = 1.2
    pad = np.sin(2 * np.pi * 1e9 * time)
    rises = np.arange(1, 11) * 1e-9 + 2.3e-9
    clock = square_clock(time, rises, rises + 0.5e-9, vdd)
    assert modelparams.folded_delay(time, pad, clock, vdd, 3e-9, True) == pytest.approx(0.3e-9, abs=1e-12)
    assert modelparams.folded_delay(time, pad, clock, vdd, 3e-9, False) == pytest.approx(0.8e-9, abs=1e-12)


def test_folded_delay_fails_on_a_moving_clock():
    time = np.arange(0, 12e-9, 1e-12)
    vdd = 1.2
    pad = np.sin(2 * np.pi * 1e9 * time)
    rises = np.arange(1, 11) * 1e-9 + 0.3e-9 + np.arange(10) * 5e-12
    clock = square_clock(time, rises, rises + 0.5e-9, vdd)
    with pytest.raises(datapath.SamplingError, match="spread"):
        modelparams.folded_delay(time, pad, clock, vdd, 0.5e-9, True)


def test_wrapped():
    assert modelparams.wrapped(0.95e-9) == pytest.approx(-0.05e-9)
    assert modelparams.wrapped(0.05e-9) == pytest.approx(0.05e-9)
    assert modelparams.wrapped(-0.3e-9) == pytest.approx(-0.3e-9)


def test_clock_settle_time():
    time = np.arange(0, 30e-9, 2e-12)
    vdd = 1.2
    start = 5e-9
    pad = np.sin(2 * np.pi * 1e9 * (time - 0.25e-9))
    pad_rises = np.arange(1, 29) * 1e-9 + 0.25e-9
    delays = np.where(pad_rises < 12e-9, 0.45e-9, 0.40e-9)
    rises = pad_rises + delays
    rises = rises[pad_rises > 7e-9]
    clock = square_clock(time, rises, rises + 0.5e-9, vdd)
    found = modelparams.clock_settle_time(time, pad, clock, vdd, True, start=start)
    assert found == pytest.approx(12.25e-9 - start, abs=5e-12)


def test_clock_settle_time_fails_without_a_clock():
    time = np.arange(0, 30e-9, 2e-12)
    pad = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(datapath.SamplingError, match="does not run"):
        modelparams.clock_settle_time(time, pad, np.zeros_like(time), 1.2, True, start=5e-9)


def test_unit_swapped_names():
    assert modelparams._unit_swapped("settle_us") == "settle_ns"
    assert modelparams._unit_swapped("clock_e_ns_cold") == "clock_e_ps_cold"
    assert modelparams._unit_swapped("noise_rms_uv") == "noise_rms_mv"
    assert modelparams._unit_swapped("unknown_thing") is None


# Block decks

def block_decks(corner):
    sources, tests = modelparams.scan_plan(modelparams.scan_offsets())
    clock = modelparams.clock_pwl(modelparams.INSTANT_START, 4, 1.2, 60e-12, 60e-12, False)
    launch = 8e-9 + 4e-9 * np.arange(8)
    return {
        "receiver": modelparams.receiver_deck(corner, ""),
        "load": modelparams.load_deck(corner, ""),
        "scan": modelparams.instant_deck(corner, sources, (clock, clock), 40e-9, ""),
        "txclk": lanedeck.txclk_deck(corner, netlist_text="", power_up=modelparams.POWER_UP),
        "step": modelparams.step_deck(corner, launch, 40e-9, ""),
        "wake driver": modelparams.wake_driver_deck(corner, ""),
        "wake clock": modelparams.wake_clock_deck(corner, ""),
        "noise": modelparams.noise_deck(corner, cell_text()),
        "edges": modelparams.edges_deck(corner, 0.78, 0.78, ""),
        "demux": modelparams.demux_deck(corner, {edge: 50e-12 for edge in ("rise_e", "fall_e", "rise_o", "fall_o")},
                                        20e-9, ""),
    }


def cell_text():
    """The slicer and the deskew chain's parts, from which the noise deck copies its devices."""
    cells = Path(__file__).resolve().parent.parent / "cells"
    return (cells / "slicer.spice").read_text() + (cells / "deskew" / "parts.spice").read_text()


def test_noise_deck_copies_the_cells_devices(deck_corner):
    deck = modelparams.noise_deck(deck_corner, cell_text())
    lines = deck.splitlines()
    assert "xminp dn inp tail vss sg13_lv_nmos w=8u l=0.15u ng=4" in lines
    assert "xstage stage_in stage_out vdd_deskew 0 deskew_inverter wn=0.9u wp=1.8u" in lines
    assert "xstage_load stage_out en zero vdd_deskew 0 deskew_switched units=4" in lines
    with pytest.raises(Exception, match="subcircuit slicer has no"):
        modelparams.noise_deck(deck_corner, cell_text().replace("xminn", "xmother"))


def test_wake_deck_holds_a_line_at_each_code(deck_corner):
    deck = modelparams.wake_clock_deck(deck_corner, "", (0, 64, 127))
    for code in (0, 64, 127):
        bits = " ".join("one" if (code >> bit) & 1 else "zero" for bit in range(7))
        assert f"xdeskew_{code} ckp ckn {bits} en_dsk clke_{code} clko_{code} vdd_deskew 0 deskew" in deck
    assert "deskew_load lines=14" in deck
    deck = modelparams.wake_clock_deck(deck_corner, "")
    assert "xdeskew_127 ckp ckn one one one one one one one en_dsk" in deck and "lines=16" in deck


def test_block_decks_start_from_their_own_operating_point(deck_corner):
    assert modelparams.POWER_UP != lanedeck.POWER_UP
    for name, deck in block_decks(deck_corner).items():
        print(f"deck: {name}")
        lines = [line.strip() for line in deck.splitlines()]
        assert lines.count(modelparams.POWER_UP) == 1, name
        assert not any(line.startswith("optran") and line != modelparams.POWER_UP for line in lines), name


def test_scan_covers_the_flips_on_the_earlier_grid():
    offsets = modelparams.scan_offsets() * 1e12
    print(f"scan: {len(offsets)} offsets from {offsets[0]:g} to {offsets[-1]:g} ps")
    steps = (offsets + 15.0) / 3.0
    assert np.allclose(steps, np.round(steps), atol=1e-9)
    assert np.allclose(np.diff(offsets), 3.0)
    assert offsets[0] <= 6.0 - 5 * 3.0 and offsets[-1] >= 36.0 + 3 * 3.0


def test_scan_deck_releases_reset_before_the_first_clock(deck_corner):
    deck = block_decks(deck_corner)["scan"]
    line = next(line for line in deck.splitlines() if line.startswith("vpor_src"))
    times = [float(value) for value in re.findall(r"[-\d.e]+", line.split("pwl(")[1])[0::2]]
    print(f"scan: reset released at {times[-1] * 1e9:.2f} ns, first clock at {modelparams.INSTANT_START * 1e9:.2f} ns")
    assert 0 < times[-1] <= modelparams.INSTANT_START - 1e-9


def test_signed_offset_fails():
    params = good_params()
    params["offset_o_mv"] = -3.0
    with pytest.raises(ParamsError, match="offset_o_mv lies outside"):
        modelparams.check_params(params)


def test_committed_params_hold_what_the_generator_writes():
    path = Path(__file__).resolve().parent.parent / "model" / "params" / "tt.txt"
    first = path.read_text().splitlines()[0]
    print(f"committed params: {first}")
    assert first.startswith("# corner tt, written by benches/model.py")
    params = modelparams.read_params(path)
    assert sorted(params) == sorted(modelparams.NAMES)
    codes = ", ".join(str(code) for code in modelparams.RULE_CODES)
    assert f"# codes {codes}; " in path.read_text()


# Demultiplexer and slicer measurements

def test_rck250_delay_pairs_each_edge_with_the_falling_clock_before_it():
    # clke rises every ns from 2 ns with a 480 ps high phase, and the divider's output rises 443 ps
    # after every fourth falling edge
    time = np.arange(0, 22e-9, 1e-12)
    vdd = 1.2
    rises = 2e-9 + np.arange(19) * 1e-9
    clke = square_clock(time, rises, rises + 0.48e-9, vdd)
    outputs = rises[3::4] + 0.48e-9 + 0.443e-9
    rck250 = square_clock(time, outputs, outputs + 2e-9, vdd)
    delay = modelparams.rck250_delay(time, clke, rck250, vdd, 5e-9)
    print(f"rck250 delay {delay * 1e12:.2f} ps")
    assert delay == pytest.approx(923e-12, abs=1e-13)


def test_rck250_delay_fails_on_a_stopped_or_moving_divider():
    time = np.arange(0, 22e-9, 1e-12)
    vdd = 1.2
    rises = 2e-9 + np.arange(19) * 1e-9
    clke = square_clock(time, rises, rises + 0.5e-9, vdd)
    with pytest.raises(datapath.SamplingError, match="does not run"):
        modelparams.rck250_delay(time, clke, np.zeros_like(time), vdd, 5e-9)
    outputs = rises[3::4] + 0.9e-9 + np.arange(len(rises[3::4])) * 5e-12
    rck250 = square_clock(time, outputs, outputs + 2e-9, vdd)
    with pytest.raises(datapath.SamplingError, match="spread"):
        modelparams.rck250_delay(time, clke, rck250, vdd, 5e-9)


def test_integration_time_of_falling_drains():
    # The drains fall at 12 mV/ps from 30 ps after the clock's mid-point, so their common mode
    # has fallen by 0.35 V 29.17 ps later
    time = np.arange(0, 4e-9, 0.5e-12)
    vdd = 1.2
    clock = square_clock(time, [2e-9], [2.5e-9], vdd)
    falling = np.clip(vdd - 12e-3 * (time - 2.03e-9) / 1e-12, 0, vdd)
    found = modelparams.integration_time(time, clock, falling, falling + 0.01, vdd)
    assert found == pytest.approx(30e-12 + 0.35 / 12e-3 * 1e-12, abs=0.2e-12)


def test_integration_time_fails_without_a_decision():
    time = np.arange(0, 4e-9, 1e-12)
    clock = square_clock(time, [2e-9], [2.5e-9], 1.2)
    with pytest.raises(datapath.SamplingError, match="never fall"):
        modelparams.integration_time(time, clock, np.full_like(time, 1.2), np.full_like(time, 1.2), 1.2)


def test_window_noise_of_a_white_density():
    # A box integrator of T seconds passes white noise over 1 / 2T of bandwidth
    frequency = np.logspace(6, 13, 4000)
    density = np.full_like(frequency, 4e-9)
    window = 30e-12
    found = modelparams.window_noise(frequency, density, window)
    assert found == pytest.approx(4e-9 * np.sqrt(1 / (2 * window)), rel=0.01)
    assert modelparams.window_noise(frequency, density, 2 * window) == pytest.approx(found / np.sqrt(2), rel=0.01)


def test_window_noise_and_spectrum_fail_on_bad_input(tmp_path):
    with pytest.raises(Exception, match="not finite"):
        modelparams.window_noise([1e6, 2e6], [1e-9, float("nan")], 30e-12)
    with pytest.raises(Exception, match="missing noise spectrum"):
        modelparams.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e7 6.8e-08\n 1.1e7 six\n")
    with pytest.raises(Exception, match="garbled"):
        modelparams.read_spectrum(garbled)
    good = tmp_path / "good.txt"
    good.write_text(" 1.00000000e+07  6.82727097e-08 \n 1.12201845e+07  6.08612938e-08 \n")
    frequency, density = modelparams.read_spectrum(good)
    assert frequency[1] == pytest.approx(1.12201845e7) and density[0] == pytest.approx(6.82727097e-08)


def test_mid_supply_slew_of_a_ramp():
    time = np.arange(0, 6e-9, 1e-12)
    vdd = 1.2
    ramp = 0.1e-9
    wave = (np.clip((time - 3e-9) / ramp, 0, 1) - np.clip((time - 4e-9) / (2 * ramp), 0, 1)) * vdd
    assert modelparams.mid_supply_slew(time, wave, vdd) == pytest.approx(0.75 * vdd / ramp, rel=0.02)


def test_without_random_errors_zeroes_only_those(tmp_path):
    path = write_good(tmp_path / "params.txt")
    params = modelparams.without_random_errors(path, tmp_path / "lane.txt", "tests/test_modelparams.py")
    for name in modelparams.RANDOM_NAMES:
        assert params[name].tolist() == [0.0], name
    for name, values in good_params().items():
        if name not in modelparams.RANDOM_NAMES:
            assert np.allclose(params[name], np.atleast_1d(values), rtol=1e-5, atol=1e-4), name
    text = (tmp_path / "lane.txt").read_text()
    assert text.count("set to 0 by tests/test_modelparams.py") == len(modelparams.RANDOM_NAMES)
    # the source comment of a changed line stays
    assert "# source of offset_e_mv" in text
    # the original is left as it was
    assert modelparams.read_params(path)["offset_o_mv"].tolist() == [3.0]


@pytest.mark.parametrize("name", ["offset_e_mv", "jitter_rms_ps"])
def test_without_random_errors_missing_line_fails(tmp_path, name):
    path = write_good(tmp_path / "params.txt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith(name + " ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ParamsError, match=name):
        modelparams.without_random_errors(path, tmp_path / "lane.txt", "tests")


def test_without_random_errors_twice_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    path.write_text(path.read_text() + "noise_rms_mv 1 0.8\n")
    with pytest.raises(ParamsError, match="twice"):
        modelparams.without_random_errors(path, tmp_path / "lane.txt", "tests")


def test_without_random_errors_garbled_fails(tmp_path):
    path = write_good(tmp_path / "params.txt")
    edit_line(path, "settle_ns", lambda line: "settle_ns 1 x")
    with pytest.raises(ParamsError):
        modelparams.without_random_errors(path, tmp_path / "lane.txt", "tests")
