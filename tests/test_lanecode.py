# Lane bench: trained code, model sampling and comparison

import io
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from conftest import load_bench  # noqa: E402
from rawhide import lanecompare, lanedeck, modelparams, stimulus  # noqa: E402

UI = stimulus.UI
PS = 1e-12
CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "lane_params_synthetic.txt"


lane = load_bench("lane")


# Trained code

def test_trained_code_of_lane_0():
    print("training log: lane 0 at code 41, lane 5 at code 46")
    assert lane.trained_code(CASES / "train_lanes_log.txt") == (41, 20, 62)
    assert lane.trained_code(CASES / "train_lanes_log.txt", lane=5) == (46, 25, 67)


def test_trained_code_outside_its_window_fails():
    print("training log: lane 0 at code 70 in a window of 20 to 62")
    with pytest.raises(lane.TrainingError, match="outside its window"):
        lane.trained_code(CASES / "train_lanes_outside_log.txt")


def test_trained_code_of_a_lane_without_a_report_fails():
    with pytest.raises(lane.TrainingError, match="no report of lane 17"):
        lane.trained_code(CASES / "train_lanes_log.txt", lane=17)


def test_trained_code_missing_or_garbled_fails(tmp_path):
    print("training log: missing, garbled, cut short, no lane report")
    with pytest.raises(lane.TrainingError, match="missing"):
        lane.trained_code(tmp_path / "none.txt")
    with pytest.raises(lane.TrainingError, match="garbled"):
        lane.trained_code(CASES / "train_lanes_garbled_log.txt")
    lines = (CASES / "train_lanes_log.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:11]) + "\n")
    with pytest.raises(lane.TrainingError, match="stops after 10 lanes"):
        lane.trained_code(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("case train_full: FAIL 1 checks, first training\n")
    with pytest.raises(lane.TrainingError, match="no lane report"):
        lane.trained_code(empty)


def fake_logicsim(monkeypatch, log_path, passed=True, reason=""):
    """Stand-ins for the Verilator compile and the case run that return LOG_PATH as the case log."""
    def compile_bench(workdir, simulator="icarus", parameters=None):
        assert simulator == "icarus" and parameters == {"SEED": 1}
        assert Path(workdir).is_absolute() and Path(workdir).name == "build"
        return lane.logicsim.Build(simulator, Path("bench"), workdir, 200.0)

    def run_case(build, case, params_path=None, workdir=None):
        assert case == "train_full"
        trained_on.append(Path(params_path))
        return lane.logicsim.CaseResult(case, passed, reason, figures={"training_word_clocks": 2819.0},
                                        cpu=2.5, log=log_path)

    trained_on = []
    monkeypatch.setattr(lane.logicsim, "compile_bench", compile_bench)
    monkeypatch.setattr(lane.logicsim, "run_case", run_case)
    return trained_on


def test_train_takes_lane_0(monkeypatch, tmp_path, capsys):
    print("training: a passing case, lane 0 at code 41")
    fake_logicsim(monkeypatch, CASES / "train_lanes_log.txt")
    code, low, high, cpu = lane.train(SYNTHETIC, tmp_path, lane.FigureNames())
    assert (code, low, high) == (41, 20, 62)
    assert cpu == pytest.approx(202.5)
    assert "training_word_clocks = 2819" in capsys.readouterr().out


def test_train_on_params_without_random_errors(monkeypatch, tmp_path):
    print("training: the case runs on a copy of the params with offsets, noise and jitter at 0")
    trained_on = fake_logicsim(monkeypatch, CASES / "train_lanes_log.txt")
    given = tmp_path / "params.txt"
    given.write_text(SYNTHETIC.read_text().replace("offset_e_mv 1 0\n", "offset_e_mv 1 2.5\n")
                     .replace("offset_o_mv 1 0\n", "offset_o_mv 1 3\n"))
    lane.train(given, tmp_path / "training", lane.FigureNames())
    assert len(trained_on) == 1 and trained_on[0] != given
    original = lane.modelparams.read_params(given)
    assert all(original[name][0] > 0 for name in lane.modelparams.RANDOM_NAMES)
    used = lane.modelparams.read_params(trained_on[0])
    for name in lane.modelparams.RANDOM_NAMES:
        assert used[name].tolist() == [0.0], name
    assert used["settle_ns"].tolist() == original["settle_ns"].tolist()


def test_failed_or_silent_training_fails(monkeypatch, tmp_path):
    print("training: a failed case, and a passing case without a lane report")
    fake_logicsim(monkeypatch, CASES / "train_lanes_log.txt", passed=False, reason="training timed out")
    with pytest.raises(lane.TrainingError, match="training timed out"):
        lane.train(SYNTHETIC, tmp_path, lane.FigureNames())
    silent = tmp_path / "silent.txt"
    silent.write_text("case train_full: PASS\n")
    fake_logicsim(monkeypatch, silent)
    with pytest.raises(lane.TrainingError, match="no lane report"):
        lane.train(SYNTHETIC, tmp_path, lane.FigureNames())


# Model sampling

PARAMS_TT = {"temperatures_c": np.array([-20.0, 27.0, 110.0])}
PARAMS_HOT = {"temperatures_c": np.array([-20.0, 110.0, 110.0])}


def test_at_temperature_known_answer():
    print("temperature: between cold and corner, between corner and hot, at the ends")
    values = [100.0, 147.0, 300.0]
    assert lane.at_temperature(PARAMS_TT, values, 3.5) == pytest.approx(123.5)
    assert lane.at_temperature(PARAMS_TT, values, 68.5) == pytest.approx(223.5)
    assert lane.at_temperature(PARAMS_TT, values, -20.0) == pytest.approx(100.0)
    assert lane.at_temperature(PARAMS_TT, values, 110.0) == pytest.approx(300.0)


def test_at_temperature_corner_at_an_end():
    print("temperature: corner at 110 C, only the ends used, as modelparams.sample_delay does")
    assert lane.at_temperature(PARAMS_HOT, [100.0, 280.0, 290.0], 110.0) == pytest.approx(290.0)
    assert lane.at_temperature(PARAMS_HOT, [100.0, 280.0, 290.0], 45.0) == pytest.approx(195.0)


def test_at_temperature_corner_at_the_cold_end():
    print("temperature: corner at -20 C, only the ends used")
    params = {"temperatures_c": np.array([-20.0, -20.0, 110.0])}
    assert lane.at_temperature(params, [100.0, 999.0, 360.0], 45.0) == pytest.approx(230.0)
    assert lane.at_temperature(params, [100.0, 999.0, 360.0], -20.0) == pytest.approx(100.0)


def test_at_temperature_garbled_fails():
    print("temperature: outside the tables, a missing or broken figure")
    with pytest.raises(ValueError, match="outside"):
        lane.at_temperature(PARAMS_TT, [1.0, 2.0, 3.0], 125.0)
    with pytest.raises(ValueError, match="outside"):
        lane.at_temperature(PARAMS_TT, [1.0, 2.0, 3.0], -40.0)
    with pytest.raises(ValueError, match="three"):
        lane.at_temperature(PARAMS_TT, [1.0, 2.0], 27.0)
    with pytest.raises(ValueError, match="three"):
        lane.at_temperature(PARAMS_TT, [1.0, np.nan, 3.0], 27.0)


def test_planned_offsets_known_answer():
    print("plan: sample delays 1085 and 1115 ps")
    # 1085 - 250 = 835 ps, which is 165 ps before the middle of the bit two UIs on
    error_e, error_o = lane.planned_offsets(1085 * PS, 1115 * PS)
    assert error_e == pytest.approx(-165 * PS, abs=1e-16)
    assert error_o == pytest.approx(-135 * PS, abs=1e-16)
    error_e, error_o = lane.planned_offsets(1115 * PS, 1085 * PS)
    assert error_e == pytest.approx(-135 * PS, abs=1e-16)
    assert error_o == pytest.approx(-165 * PS, abs=1e-16)


def test_planned_offsets_sign():
    print("plan: a late clock gives a positive offset")
    error_e, error_o = lane.planned_offsets(760 * PS, 770 * PS)
    assert error_e == pytest.approx(10 * PS, abs=1e-16)
    assert error_o == pytest.approx(20 * PS, abs=1e-16)


def test_planned_offsets_share_one_copy():
    print("plan: slicers 40 ps apart on both sides of a copy boundary")
    error_e, error_o = lane.planned_offsets(490 * PS, 530 * PS)
    assert error_e == pytest.approx(-260 * PS, abs=1e-16)
    assert error_o == pytest.approx(-220 * PS, abs=1e-16)


def test_planned_offsets_garbled_fails():
    print("plan: a sample delay that is not a number")
    with pytest.raises(ValueError, match="not a number"):
        lane.planned_offsets(np.nan, 500 * PS)
    with pytest.raises(ValueError, match="not a number"):
        lane.planned_offsets(500 * PS, np.inf)


def test_model_sampling_on_the_synthetic_file():
    print("model: synthetic tables at code 2, 27 C and 68.5 C")
    params = modelparams.read_params(SYNTHETIC)
    model = lane.model_sampling(params, 2, 27.0)
    assert model["e"]["clock"] == pytest.approx(2043.75 * PS, abs=0.01 * PS)
    assert model["o"]["clock"] == pytest.approx(2042.75 * PS, abs=0.01 * PS)
    assert model["e"]["instant"] == pytest.approx(17.61 * PS, abs=0.01 * PS)
    assert model["o"]["instant"] == pytest.approx(16.21 * PS, abs=0.01 * PS)
    assert model["e"]["sample"] == pytest.approx(2026.14 * PS, abs=0.01 * PS)
    assert model["o"]["sample"] == pytest.approx(2026.54 * PS, abs=0.01 * PS)

    # 2026.14 - 250 less four UIs
    assert model["e"]["offset"] == pytest.approx(-223.86 * PS, abs=0.01 * PS)
    assert model["o"]["offset"] == pytest.approx(-223.46 * PS, abs=0.01 * PS)

    hot = lane.model_sampling(params, 2, 68.5)
    assert hot["e"]["clock"] == pytest.approx(2125.5 * PS, abs=0.01 * PS)
    assert hot["e"]["instant"] == pytest.approx(18.315 * PS, abs=0.01 * PS)


def test_model_sampling_code_outside_fails():
    print("model: codes -1 and 128")
    params = modelparams.read_params(SYNTHETIC)
    for code in (-1, 128):
        with pytest.raises(ValueError, match=f"code {code} lies outside 0 to 127"):
            lane.model_sampling(params, code, 27.0)
    for code in (0, 127):
        assert lane.model_sampling(params, code, 27.0)["e"]["clock"] == pytest.approx(
            params["clock_e_ps_corner"][code] * 1e-12, abs=1e-18)


@pytest.mark.parametrize("error", [0.015 * PS, -0.015 * PS])
def test_model_sampling_checks_its_sample_delay(monkeypatch, error):
    print(f"model: the sample delay {error / PS:+.3f} ps off the clock path less the instant")
    params = modelparams.read_params(SYNTHETIC)
    exact = modelparams.sample_delay
    monkeypatch.setattr(lane.modelparams, "sample_delay",
                        lambda params, chain, code, temperature: exact(params, chain, code, temperature) + error / PS)
    with pytest.raises(ValueError, match="chain e: clock path less instant differs"):
        lane.model_sampling(params, 2, 27.0)


# Eye width comparison

def test_eye_width_error_known_answer():
    print("eye width: 0.992 UI on the model, 0.975 UI in the lane")
    assert lanecompare.eye_width_error_pct(0.992 * UI, 0.975 * UI) == pytest.approx(1.7436, abs=1e-4)


def test_eye_width_error_both_orders():
    print("eye width: model narrower and wider, referred to the lane")
    assert lanecompare.eye_width_error_pct(0.9 * UI, 1.0 * UI) == pytest.approx(10.0)
    assert lanecompare.eye_width_error_pct(1.0 * UI, 0.9 * UI) == pytest.approx(11.111, abs=1e-3)
    assert lanecompare.eye_width_error_pct(1.1 * UI, 1.0 * UI) == pytest.approx(10.0)


def test_eye_width_error_garbled_fails():
    print("eye width: a closed lane eye, a negative or missing width")
    with pytest.raises(ValueError, match="cannot be compared"):
        lanecompare.eye_width_error_pct(0.9 * UI, 0.0)
    with pytest.raises(ValueError, match="cannot be compared"):
        lanecompare.eye_width_error_pct(-0.1 * UI, 0.9 * UI)
    with pytest.raises(ValueError, match="not a finite number"):
        lanecompare.eye_width_error_pct(np.nan, 0.9 * UI)


# Figure names

def test_figure_printed_twice_fails(capsys):
    print("figures: a name twice, and the one name that may repeat")
    names = lane.FigureNames(("vod_mv",))
    names.figure("vod_mv", 140.0)
    names.figure("vod_mv", 150.0)
    names.figure("errors", 0, 0)
    with pytest.raises(ValueError, match="errors printed twice"):
        names.figure("errors", 1, 0)
    assert capsys.readouterr().out.splitlines()[-3:] == ["vod_mv = 140.00", "vod_mv = 150.00", "errors = 0"]


def test_figure_names_scanned_from_block_runs():
    print("figures: block run output, then a lane figure of the same name")
    names = lane.FigureNames()
    stream = io.StringIO()
    tee = lane.Tee(stream)
    tee.write("clock path at -20 C: codes [0, 1]\nlevel_low_mv = -110.20\n  rx_gain = 3.1\ncpu: noise 2.0 s\n")
    assert stream.getvalue() == tee.text()
    names.scan(tee.text())
    assert names.seen == {"level_low_mv", "rx_gain"}
    with pytest.raises(ValueError, match="level_low_mv printed twice"):
        names.figure("level_low_mv", -110.0)


class BlockCorner:
    name = "tt"


def fake_block_runs(printed):
    """Stand-in for modelruns.block_runs: prints PRINTED and returns the synthetic params."""
    def block_runs(corner, workdir, netlist_text, jobs=None, runs="model"):
        assert Path(workdir).is_absolute() and Path(workdir).name == "blocks"
        assert runs == "lane"
        params = modelparams.read_params(SYNTHETIC)
        sources = {name: f"synthetic {name}" for name in modelparams.NAMES}
        print(printed)
        return params, sources, {"clock_path_cold": 300.0, "steps": 40.5}
    return block_runs


def test_params_from_blocks_written_and_scanned(monkeypatch, tmp_path, capsys):
    print("block runs: params file written by the lane bench, figures taken into the names")
    monkeypatch.setattr(lane.modelruns, "block_runs", fake_block_runs("level_low_mv = -110.00\nrx_gain = 3.000"))
    names = lane.FigureNames()
    path, cpu = lane.params_from_blocks(BlockCorner(), tmp_path, "", names)
    assert path == tmp_path / "params.txt"
    assert cpu == pytest.approx(340.5)
    assert path.read_text().splitlines()[0] == "# corner tt, written by benches/lane.py"
    written = modelparams.read_params(path)
    synthetic = modelparams.read_params(SYNTHETIC)
    assert np.allclose(written["clock_e_ps_hot"], synthetic["clock_e_ps_hot"], rtol=1e-5)
    assert names.seen == {"level_low_mv", "rx_gain"}
    assert "rx_gain = 3.000" in capsys.readouterr().out


def test_params_from_blocks_repeated_name_fails(monkeypatch, tmp_path):
    print("block runs: a figure of the block runs printed twice")
    monkeypatch.setattr(lane.modelruns, "block_runs", fake_block_runs("errors = 0\nerrors = 0"))
    with pytest.raises(ValueError, match="errors printed twice"):
        lane.params_from_blocks(BlockCorner(), tmp_path, "", lane.FigureNames())


def figure_patterns(path):
    """Figure names that a source prints through figure(), as patterns with any field a wildcard."""
    text = Path(path).read_text()
    patterns = []
    for template in re.findall(r"figure\(\s*f?\"([A-Za-z_{][^\"]*)\"", text):
        pattern = "".join(".+" if part.startswith("{") else re.escape(part)
                          for part in re.split(r"(\{[^}]*\})", template) if part)
        patterns.append(pattern)
    return patterns


def lane_compare_figure_names():
    """Names of the figures that the lane bench takes from its comparison and transmitter functions."""
    from test_lane_compare_case import lane_figures
    return [name for name, _, _ in lane_figures()]


def test_lane_figures_apart_from_block_run_figures():
    print("figures: names of the block runs against the lane bench's own")
    blocks = figure_patterns(ROOT / "rawhide" / "modelruns.py")
    ours = figure_patterns(ROOT / "benches" / "lane.py") + [re.escape(name) for name in lane_compare_figure_names()]
    assert len(blocks) > 10 and len(ours) > 30
    samples = {re.sub(r"\.\+", "x", pattern).replace("\\", "") for pattern in ours}
    samples |= {re.sub(r"\.\+", code, pattern).replace("\\", "") for pattern in ours for code in ("e", "o", "cold")}
    clashes = [(name, pattern) for name in samples for pattern in blocks if re.fullmatch(pattern, name)]
    assert clashes == []
    for row in ("errors", "bits", "eye_height_mv", "eye_width_ui", "vcm_error_mv", "vod_mv", "dcd_ps",
                "energy_pj_per_bit", "eye_width_error_pct", "model_wave_rms_pct", "sample_offset_e_ps",
                "power_txdrv_mw", "deskew_code"):
        assert re.escape(row) in ours
        assert not any(re.fullmatch(pattern, row) for pattern in blocks)


# Decks

def test_complementary_bench_clocks_start_apart():
    print("deck: ck1g starts low and ck1gb high, edges together")
    text = lanedeck.clock_sources(1.2)
    ck1g = next(line for line in text.splitlines() if line.startswith("vck1g_src"))
    ck1gb = next(line for line in text.splitlines() if line.startswith("vck1gb_src"))
    assert "pulse(0 1.2 200p" in ck1g
    assert "pulse(1.2 0 200p" in ck1gb
    assert ck1g.split("200p")[1] == ck1gb.split("200p")[1]


def test_lane_and_txclk_decks_start_by_power_up(deck_corner):
    print("deck: lane at code 50 (0110010) and txclk phase, both from the power-up")
    sequence = stimulus.lane_sequence()
    edges = 8e-9 + stimulus.WORD_PERIOD * np.arange(len(sequence.words) + 8)
    deck = lanedeck.lane_deck(deck_corner, sequence, edges, 50, 20e-9, netlist_text="")
    assert lanedeck.POWER_UP in deck
    assert lanedeck.POWER_UP in lanedeck.txclk_deck(deck_corner, netlist_text="")
    line = next(line for line in deck.splitlines() if line.startswith("xdeskew "))
    assert line.split()[3:10] == ["zero", "one", "zero", "zero", "one", "one", "zero"]


def test_lane_deck_keeps_the_header_tolerance(deck_corner):
    print("deck: lane solver options after the header, reltol and 50 ps longest step kept")
    sequence = stimulus.lane_sequence()
    edges = 8e-9 + stimulus.WORD_PERIOD * np.arange(len(sequence.words) + 8)
    lines = lanedeck.lane_deck(deck_corner, sequence, edges, 50, 20e-9, netlist_text="").splitlines()
    header = lines.index(f".include {deck_corner.header}")
    options = [number for number, line in enumerate(lines) if line.startswith(".option")]
    tran = next(number for number, line in enumerate(lines) if line.startswith(".tran"))
    assert options and all(header < number < tran for number in options)
    assert all("reltol" not in lines[number] for number in options)
    assert lines[tran].split()[-1] == "5.000e-11"


def test_lane_deck_steps_the_code_pins(deck_corner):
    print("deck: lane from code 77 (1001101) to 44 (0101100) at 30 ns and 48 (0110000) at 60 ns")
    sequence = stimulus.sweep_sequence(2).sequence
    edges = 8e-9 + stimulus.WORD_PERIOD * np.arange(len(sequence.words) + 8)
    deck = lanedeck.lane_deck(deck_corner, sequence, edges, 77, 90e-9, netlist_text="",
                              code_steps=[(30e-9, 44), (60e-9, 48)])
    line = next(line for line in deck.splitlines() if line.startswith("xdeskew "))
    assert line.split()[3:10] == [f"code{bit}" for bit in range(7)]
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vcode")}
    assert len(sources) == 7
    for bit in range(7):
        points = sources[f"vcode{bit}"].split("pwl(")[1].rstrip(")").split()
        values = [float(value) for value in points[1::2]]
        times = [float(time) for time in points[0::2]]
        levels = [(77 >> bit) & 1, (44 >> bit) & 1, (48 >> bit) & 1]
        expected = [(0.0, levels[0] * 1.2)]
        for time, before, after in ((30e-9, levels[0], levels[1]), (60e-9, levels[1], levels[2])):
            if before != after:
                expected += [(time, before * 1.2), (time + 50e-12, after * 1.2)]
        assert np.allclose(times, [time for time, _ in expected], rtol=0, atol=1e-15)
        assert np.allclose(values, [value for _, value in expected], rtol=0, atol=1e-6)
        assert f"xcode{bit} code{bit} code{bit}_src vdd_bench 0 sg13g2_buf_2" in deck


@pytest.mark.parametrize("steps, message", [
    ([(30e-9, 44), (20e-9, 48)], "not after"),
    ([(30e-9, 44), (30.01e-9, 48)], "not after"),
    ([(30e-9, 128)], "outside"),
    ([(30e-9, -1)], "outside"),
])
def test_code_steps_out_of_order_or_range_fail(steps, message):
    with pytest.raises(ValueError, match=message):
        lanedeck.code_pwl(77, steps, 0, 1.2)


def test_lane_deck_refuses_a_code_outside_the_range(deck_corner):
    sequence = stimulus.sweep_sequence(1).sequence
    edges = 8e-9 + stimulus.WORD_PERIOD * np.arange(len(sequence.words) + 8)
    with pytest.raises(ValueError, match="outside"):
        lanedeck.lane_deck(deck_corner, sequence, edges, 128, 90e-9, netlist_text="")
