# Lane bench's comparison with the model on a synthetic lane run with known figures

import atexit
import importlib.util
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from conftest import load_bench  # noqa: E402
from rawhide import lanecompare, padwave, spice, stimulus  # noqa: E402
from rawhide.lanecompare import CompareError  # noqa: E402

UI = stimulus.UI
CASES = ROOT / "tests" / "cases"
VDD = 1.2

# The model's clock path and instant of each chain at the trained code
MODEL = {"e": {"clock": 2.740e-9, "instant": 20e-12}, "o": {"clock": 2.780e-9, "instant": 30e-12}}

# The marker's word is captured at the transmitter well before the marker reaches the receiver pads
CAPTURE = 6e-9


def load_generator():
    spec = importlib.util.spec_from_file_location("make_lane_compare", CASES / "make_lane_compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATED = {}


def case():
    """The generated run read back through the raw and the pad-waveform readers, written once."""
    if not GENERATED:
        generator = load_generator()
        folder = Path(tempfile.mkdtemp(prefix="lane_compare_"))
        atexit.register(shutil.rmtree, folder, ignore_errors=True)
        generator.main(folder)
        sequence = stimulus.lane_sequence()
        wave = spice.read_raw(folder / "lane.raw")
        model_time, model_volts = padwave.read_waveform(folder / "pad_wave.txt", sequence.bits.size)
        GENERATED.update(generator=generator, folder=folder, sequence=sequence, wave=wave,
                         model_time=model_time, model_volts=model_volts)
    return GENERATED


def compared(wave=None, model_volts=None, model=MODEL):
    """Every figure of the comparison on the generated run, as the lane bench takes them."""
    data = case()
    wave = data["wave"] if wave is None else wave
    model_volts = data["model_volts"] if model_volts is None else model_volts
    sequence = data["sequence"]
    time = wave["time"]
    rx_diff = wave["v(rxp)"] - wave["v(rxn)"]
    model_eye = padwave.sequence_eye(data["model_time"], model_volts, sequence)
    eye, lane = lanecompare.receiver_eye(time, rx_diff, sequence, data["generator"].ORIGIN, CAPTURE)
    versus, rms, swing = lanecompare.model_figures(data["model_time"], model_volts, model_eye, time, rx_diff,
                                                   lane, sequence)
    clocks = {chain: wave[f"v(clk{chain})"] for chain in "eo"}
    placed, chains = lanecompare.clock_placement(time, wave["v(frxp)"] - wave["v(frxn)"], clocks, VDD, lane, model)
    return {**eye, **versus, **placed}, lane, rms, swing, chains


def lane_figures():
    """(name, value, digits) of every figure that the comparison and the transmitter code give."""
    data = case()
    figures, _, _, _, _ = compared()
    bench = load_bench("lane")
    wave = data["wave"]
    transmit = bench.transmit_figures(wave["time"], wave, data["sequence"], data["generator"].ORIGIN, VDD)
    words = np.loadtxt(CASES / "lane_tt_words.csv", dtype=int, delimiter=",")
    slicers = np.loadtxt(CASES / "lane_tt_slicers.csv", dtype=int, delimiter=",")
    streams = lanecompare.stream_figures(words, slicers, data["sequence"])
    return (transmit + [(name, value, 2) for name, value in figures.items()]
            + [(name, value, 0) for name, value in streams.items()])


def expected_rms():
    """RMS of the model less the lane over the burst and the PRBS, from the generator's own waveforms."""
    data = case()
    generator, sequence = data["generator"], data["sequence"]
    first, last = sequence.burst_start, sequence.prbs_start + sequence.prbs_length
    grid = first * UI + 0.25e-12 * np.arange(int(round((last - first) * UI / 0.25e-12)))
    arrival = generator.ORIGIN + generator.CHANNEL + generator.EDGE_SHIFT
    difference = generator.model_volts(grid) - generator.lane_volts(grid + arrival)
    return float(np.sqrt(np.mean(difference ** 2)))


# Known figures

def test_receiver_eye_of_the_synthetic_lane():
    figures, lane, _, _, _ = compared()
    print("synthetic lane: " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    assert figures["channel_delay_ps"] == pytest.approx(424.0, abs=1e-3)
    assert figures["eye_width_ui"] == pytest.approx(0.904, abs=1e-5)
    assert figures["eye_height_mv"] == pytest.approx(220.0, abs=1e-3)
    assert figures["eye_one_mv"] == pytest.approx(110.0, abs=1e-3)
    assert figures["eye_zero_mv"] == pytest.approx(-110.0, abs=1e-3)
    assert lane["arrival"] == pytest.approx(3.424e-9, abs=1e-15)
    assert lane["eye"]["centre_s"] == pytest.approx(35.65e-9, abs=1e-14)


def test_receiver_eye_takes_every_prbs_bit():
    # A one of the PRBS's last word pulled down to half its level sets the eye's lowest one
    data = case()
    sequence = data["sequence"]
    wave = dict(data["wave"])
    time = wave["time"]
    index = sequence.prbs_start + max(k for k in range(sequence.prbs_length - 8, sequence.prbs_length)
                                      if sequence.bits[sequence.prbs_start + k])
    start = 3.4e-9 + index * UI
    dip = (time > start + 100e-12) & (time < start + 400e-12)
    wave["v(rxp)"] = np.where(dip, 0.6 + (wave["v(rxp)"] - 0.6) / 2, wave["v(rxp)"])
    wave["v(rxn)"] = np.where(dip, 0.6 + (wave["v(rxn)"] - 0.6) / 2, wave["v(rxn)"])
    figures, _, _, _, _ = compared(wave=wave)
    assert figures["eye_one_mv"] == pytest.approx(55.0, abs=1e-3)
    assert figures["eye_height_mv"] == pytest.approx(165.0, abs=1e-3)


def test_clock_placement_refuses_a_clock_that_moves_over_the_span():
    data = case()
    generator = data["generator"]
    wave = dict(data["wave"])
    time = wave["time"]
    pad_rises = generator.FORWARDED_PHASE + 1e-9 * np.arange(int(generator.STOP / 1e-9))
    drift = np.clip((pad_rises - 40e-9) / 50e-9, 0, 1) * 300e-12
    wave["v(clke)"] = generator.clock(time, pad_rises + generator.CLOCK_PATH_E + drift)
    with pytest.raises(CompareError, match="clke: window 0: delays spread over 300 ps"):
        compared(wave=wave)


def test_clock_figures_read_from_the_prbs_second_bit_to_its_end():
    _, lane, _, _, _ = compared()
    assert lane["start"] == pytest.approx(3.424e-9 + 65 * UI, abs=1e-15)
    assert lane["stop"] == pytest.approx(3.424e-9 + (64 + 127) * UI, abs=1e-15)


def test_model_against_the_synthetic_lane():
    figures, _, rms, swing, _ = compared()
    expected = expected_rms()
    print(f"synthetic lane: {rms * 1e3:.4f} mV rms against {expected * 1e3:.4f} mV, swing {swing * 1e3:.2f} mV")
    assert figures["eye_width_error_pct"] == pytest.approx(100 * 48 / 452, abs=1e-3)
    assert figures["model_eye_height_error_pct"] == pytest.approx(100 * 20 / 220, abs=1e-3)
    assert swing == pytest.approx(0.22, abs=1e-9)
    assert rms == pytest.approx(expected, rel=1e-3)
    assert figures["model_wave_rms_pct"] == pytest.approx(100 * expected / 0.22, rel=1e-3)


def test_rms_is_taken_over_the_burst_and_the_prbs_only():
    # A model that is wrong only over the idle bits, the marker and the flush compares as the clean one
    data = case()
    sequence = data["sequence"]
    time = data["model_time"]
    outside = (time < sequence.burst_start * UI) | (time >= (sequence.prbs_start + sequence.prbs_length) * UI)
    clean, _, _, _, _ = compared()
    spoiled, _, _, _, _ = compared(model_volts=np.where(outside, data["model_volts"] + 0.05, data["model_volts"]))
    assert spoiled["model_wave_rms_pct"] == pytest.approx(clean["model_wave_rms_pct"], abs=1e-9)

    # One 50 mV high over the last PRBS bit alone moves it
    last = (time >= (sequence.prbs_start + sequence.prbs_length - 1) * UI) & ~outside
    spoiled, _, _, _, _ = compared(model_volts=np.where(last, data["model_volts"] + 0.05, data["model_volts"]))
    assert spoiled["model_wave_rms_pct"] > clean["model_wave_rms_pct"] + 0.05


def test_clock_placement_on_the_synthetic_lane():
    figures, _, _, _, chains = compared()
    print("synthetic lane: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items() if "ps" in name))
    assert figures["eye_centre_skew_ps"] == pytest.approx(40.0, abs=1e-3)
    assert figures["lane_clock_path_e_ps"] == pytest.approx(2734.0, abs=1e-3)
    assert figures["lane_clock_path_o_ps"] == pytest.approx(2792.0, abs=1e-3)
    assert figures["clock_path_model_error_e_ps"] == pytest.approx(6.0, abs=1e-3)
    assert figures["clock_path_model_error_o_ps"] == pytest.approx(-12.0, abs=1e-3)
    assert figures["sample_offset_e_ps"] == pytest.approx(-76.0, abs=1e-3)
    assert figures["sample_offset_o_ps"] == pytest.approx(-28.0, abs=1e-3)
    assert chains["o"]["offset"] == pytest.approx(-28e-12, abs=1e-15)
    assert chains["e"]["clock_path"] == pytest.approx(2.734e-9, abs=1e-15)
    assert chains["e"]["error"] == pytest.approx(6e-12, abs=1e-15)
    assert chains["o"]["error"] == pytest.approx(-12e-12, abs=1e-15)


def test_clock_placement_takes_each_chain_from_its_own_trace():
    data = case()
    wave = dict(data["wave"])
    wave["v(clke)"], wave["v(clko)"] = data["wave"]["v(clko)"], data["wave"]["v(clke)"]
    figures, _, _, _, _ = compared(wave=wave)
    assert figures["lane_clock_path_e_ps"] == pytest.approx(2292.0, abs=1e-3)
    assert figures["lane_clock_path_o_ps"] == pytest.approx(3234.0, abs=1e-3)
    model = {"e": dict(MODEL["e"], instant=50e-12), "o": MODEL["o"]}
    figures, _, _, _, _ = compared(model=model)
    assert figures["sample_offset_e_ps"] == pytest.approx(-106.0, abs=1e-3)
    assert figures["sample_offset_o_ps"] == pytest.approx(-28.0, abs=1e-3)


def test_transmitter_figures_of_the_synthetic_lane():
    data = case()
    generator = data["generator"]
    figures = lane_figures()
    transmit = {}
    for name, value, digits in figures[:4]:
        transmit.setdefault(name, []).append((value, digits))
    print("synthetic transmitter: " + ", ".join(f"{name} {value:.4f}" for name, value, _ in figures[:13]))
    assert transmit["vod_mv"] == [(pytest.approx(140.0, abs=1e-3), 2), (pytest.approx(160.0, abs=1e-3), 2)]
    assert transmit["vcm_error_mv"] == [(pytest.approx(10.0, abs=1e-3), 2)]
    assert transmit["dcd_ps"] == [(pytest.approx(2 * 2 * (0.5 - 0.14 / 0.30) * 100, abs=1e-3), 2)]

    # Energy over the PRBS, with txdrv at 5 mA there and 3 mA elsewhere
    powers = {name: value for name, value, _ in figures if name.startswith("power_")}
    currents = dict(generator.CURRENTS, txdrv=generator.TXDRV_PRBS)
    assert sorted(powers) == sorted(f"power_{name}_mw" for name in currents)
    for name, current in currents.items():
        assert powers[f"power_{name}_mw"] == pytest.approx(VDD * current * 1e3, rel=1e-4), name
    energy = [value for name, value, _ in figures if name == "energy_pj_per_bit"]
    assert energy == [pytest.approx(VDD * sum(currents.values()) * UI * 1e12, rel=1e-4)]
    assert {digits for name, _, digits in figures if name.startswith(("power_", "energy_"))} == {3}


# Bit streams

@pytest.mark.parametrize("spoil_words, spoil_slicers", [(1, 3), (2, 0), (0, 1)])
def test_stream_figures_keep_the_demultiplexer_and_the_slicers_apart(spoil_words, spoil_slicers):
    sequence = stimulus.lane_sequence()
    words = np.loadtxt(CASES / "lane_tt_words.csv", dtype=int, delimiter=",")
    slicers = np.loadtxt(CASES / "lane_tt_slicers.csv", dtype=int, delimiter=",").reshape(-1)
    words.reshape(-1)[24 + sequence.prbs_start + np.arange(spoil_words) * 5] ^= 1
    slicers[17 + sequence.prbs_start + 2 + np.arange(spoil_slicers) * 7] = -1
    figures = lanecompare.stream_figures(words, slicers, sequence)
    compared_bits = sequence.burst_length + sequence.prbs_length
    assert figures == {"errors": spoil_words, "bits": compared_bits, "slicer_errors": spoil_slicers,
                       "slicer_bits": compared_bits - spoil_slicers}


# Garbled inputs

def test_receiver_eye_refuses_a_nan_origin_or_trace():
    data = case()
    wave = data["wave"]
    time = wave["time"]
    rx_diff = wave["v(rxp)"] - wave["v(rxn)"]
    with pytest.raises(CompareError, match="origin is not a finite number"):
        lanecompare.receiver_eye(time, rx_diff, data["sequence"], float("nan"), CAPTURE)
    for shape, spoiled in (("last point", time > time[-1] - 1e-15), ("last 5 ns", time > time[-1] - 5e-9),
                           ("second half", time >= time[time.size // 2]), ("whole trace", time >= 0)):
        count = np.count_nonzero(spoiled)
        with pytest.raises(CompareError, match=f"rx_diff holds {count} values that are not finite"):
            lanecompare.receiver_eye(time, np.where(spoiled, np.nan, rx_diff), data["sequence"],
                                     data["generator"].ORIGIN, CAPTURE)


@pytest.mark.parametrize("trace", ["forwarded", "clke", "clko"])
def test_clock_placement_refuses_nan_traces(trace):
    data = case()
    wave = dict(data["wave"])
    time = wave["time"]
    forwarded = wave["v(frxp)"] - wave["v(frxn)"]
    clocks = {chain: wave[f"v(clk{chain})"] for chain in "eo"}
    if trace == "forwarded":
        forwarded = np.where(time > 50e-9, np.nan, forwarded)
    else:
        clocks[trace[-1]] = np.where(time > 50e-9, np.nan, clocks[trace[-1]])
    _, lane = lanecompare.receiver_eye(time, wave["v(rxp)"] - wave["v(rxn)"], data["sequence"],
                                       data["generator"].ORIGIN, CAPTURE)
    with pytest.raises(CompareError, match="not finite"):
        lanecompare.clock_placement(time, forwarded, clocks, VDD, lane, MODEL)


@pytest.mark.parametrize("field", ["clock", "instant"])
def test_clock_placement_refuses_a_nan_model_figure(field):
    model = {"e": MODEL["e"], "o": dict(MODEL["o"], **{field: float("nan")})}
    with pytest.raises(CompareError, match="model .* o is not a finite number"):
        compared(model=model)


def test_clock_placement_refuses_a_stopped_clock():
    data = case()
    wave = dict(data["wave"])
    wave["v(clko)"] = np.zeros_like(wave["time"])
    with pytest.raises(CompareError, match="clko does not run in the eye's span"):
        compared(wave=wave)
    wave = dict(data["wave"])
    wave["v(frxp)"] = wave["v(frxn)"] + 0.1
    with pytest.raises(CompareError, match="forwarded clock does not cross"):
        compared(wave=wave)


@pytest.mark.parametrize("model, lane, message", [
    (0.99e-9 / 2, 0.0, "cannot be compared"),
    (-1e-12, 0.45e-9, "cannot be compared"),
    (float("nan"), 0.45e-9, "model eye width is not a finite number"),
    (0.5e-9, float("inf"), "lane eye width is not a finite number"),
])
def test_eye_width_error_refuses_widths_it_cannot_compare(model, lane, message):
    with pytest.raises(CompareError, match=message):
        lanecompare.eye_width_error_pct(model, lane)


def test_eye_width_error_in_both_orders():
    assert lanecompare.eye_width_error_pct(0.45e-9, 0.5e-9) == pytest.approx(10.0)
    assert lanecompare.eye_width_error_pct(0.5e-9, 0.45e-9) == pytest.approx(100 / 9)
    assert lanecompare.eye_width_error_pct(0.0, 0.45e-9) == pytest.approx(100.0)


def test_generated_run_says_what_made_it():
    folder = case()["folder"]
    assert (folder / "lane.raw").read_bytes().startswith(b"Title: generated by tests/cases/make_lane_compare.py")


# Spans of the transmitter figures

def spoiled_transmitter(scale_from_bit=None, shift_edge=None):
    """The generated run with the transmitter's swing scaled by 1.1 from bit SCALE_FROM_BIT on, or the
    crossing at bit boundary SHIFT_EDGE moved 30 ps later."""
    data = case()
    generator = data["generator"]
    wave = dict(data["wave"])
    time = wave["time"]
    common = 0.5 * (wave["v(txp)"] + wave["v(txn)"])
    diff = wave["v(txp)"] - wave["v(txn)"]
    if scale_from_bit is not None:
        diff = np.where(time >= generator.ORIGIN + scale_from_bit * UI, 1.1 * diff, diff)
    if shift_edge is not None:
        boundary = generator.ORIGIN + shift_edge * UI
        near = np.abs(time - boundary) < 100e-12
        diff = np.where(near, np.interp(time - 30e-12, time, diff), diff)
    wave["v(txp)"] = common + diff / 2
    wave["v(txn)"] = common - diff / 2
    return wave


def transmit(wave):
    data = case()
    bench = load_bench("lane")
    figures = bench.transmit_figures(wave["time"], wave, data["sequence"], data["generator"].ORIGIN, VDD)
    return {name: value for name, value, _ in figures if name != "vod_mv"}, [v for n, v, _ in figures if n == "vod_mv"]


def test_transmitter_swing_is_taken_up_to_the_prbs_end():
    # The swing grows by a tenth over the last 40 bits of the PRBS, which hold runs of four or more
    sequence = case()["sequence"]
    _, vod = transmit(spoiled_transmitter(scale_from_bit=sequence.prbs_start + sequence.prbs_length - 40))
    assert vod == [pytest.approx(140.0, abs=1e-3), pytest.approx(176.0, abs=1e-3)]


@pytest.mark.parametrize("edge, inside", [(32, False), (33, True), (62, True), (63, False)])
def test_duty_distortion_leaves_the_first_and_last_burst_bit_out(edge, inside):
    # The burst runs from bit 32 to bit 63, and the crossings at boundaries 33 to 62 are timed
    sequence = case()["sequence"]
    assert (sequence.burst_start, sequence.burst_length) == (32, 32)
    clean, _ = transmit(case()["wave"])
    moved, _ = transmit(spoiled_transmitter(shift_edge=edge))
    print(f"crossing {edge} moved 30 ps: dcd {clean['dcd_ps']:.3f} ps clean, {moved['dcd_ps']:.3f} ps moved")
    if inside:
        assert abs(moved["dcd_ps"] - clean["dcd_ps"]) > 1.0
    else:
        assert moved["dcd_ps"] == pytest.approx(clean["dcd_ps"], abs=1e-6)
