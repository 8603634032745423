# Lane bench helpers

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawhide import measure, stimulus  # noqa: E402

UI = stimulus.UI


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()


# Sequence

def test_sequence_layout():
    sequence = stimulus.lane_sequence()
    assert len(sequence.bits) % stimulus.WORD_BITS == 0
    marker = sequence.bits[sequence.marker_start:sequence.marker_start + len(stimulus.MARKER)]
    assert np.array_equal(marker, stimulus.MARKER)
    burst = sequence.bits[sequence.burst_start:sequence.burst_start + sequence.burst_length]
    assert np.array_equal(burst[:4], [1, 0, 1, 0])
    prbs = sequence.bits[sequence.prbs_start:sequence.prbs_start + sequence.prbs_length]
    assert np.array_equal(prbs, measure.prbs7(127))
    assert measure.find_marker(sequence.bits, stimulus.MARKER) == sequence.marker_start


def test_marker_never_in_prbs():
    prbs = measure.prbs7(127 * 3)
    with pytest.raises(ValueError):
        measure.find_marker(prbs, stimulus.MARKER)


def test_word_pwl_timing():
    sequence = stimulus.lane_sequence()
    edges = 10e-9 + stimulus.WORD_PERIOD * np.arange(len(sequence.words))
    text = stimulus.word_pwl(sequence, 0, edges, 1.2, delay=200e-12, edge=50e-12)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    first_one = int(np.flatnonzero(sequence.words[:, 0] == 1)[0])
    rise = values[np.flatnonzero(values[:, 1] > 0.6)[0]]
    assert rise[0] == pytest.approx(edges[first_one] + 250e-12, abs=1e-15)
    assert rise[1] == pytest.approx(1.2)


def test_word_pwl_needs_edges():
    sequence = stimulus.lane_sequence()
    with pytest.raises(ValueError):
        stimulus.word_pwl(sequence, 0, [0.0, 4e-9], 1.2)


# Deskew code

def test_choose_code_centres_the_sample():
    codes = np.arange(128)
    delay = 300e-12 + 7e-12 * codes
    instant = 20e-12
    code, error_e, error_o = lane.choose_code(delay, delay, instant)
    assert abs(error_e) <= 3.5e-12
    assert error_e == error_o

    # The sample must land half a UI after the pad edge, modulo one UI
    sample = delay[code] - instant
    assert (sample - UI / 2) % UI == pytest.approx(0.0, abs=3.5e-12) or \
        (sample - UI / 2) % UI == pytest.approx(UI, abs=3.5e-12)


def test_choose_code_prefers_the_middle():
    codes = np.arange(128)
    delay = 7e-12 * codes
    code, _, _ = lane.choose_code(delay, delay, 0.0)
    assert 30 < code < 98


def test_choose_code_takes_worse_chain():
    codes = np.arange(128)
    delay_e = 300e-12 + 7e-12 * codes
    delay_o = delay_e + 40e-12
    code, error_e, error_o = lane.choose_code(delay_e, delay_o, 0.0)
    assert error_e == pytest.approx(-error_o + (error_e + error_o), abs=1e-15)
    assert max(abs(error_e), abs(error_o)) <= 24e-12
    code_swapped, error_o2, error_e2 = lane.choose_code(delay_o, delay_e, 0.0)
    assert max(abs(error_e2), abs(error_o2)) == pytest.approx(max(abs(error_e), abs(error_o)), abs=4e-12)


# Bit compare

def stream_for(sequence, latency):
    return np.concatenate([np.zeros(latency, dtype=int), sequence.bits, np.zeros(24, dtype=int)])


def test_compare_finds_latency_and_counts_errors():
    sequence = stimulus.lane_sequence()
    received = stream_for(sequence, 13)
    errors, compared = lane.compare_stream("test", received, sequence)
    assert (errors, compared) == (0, 127)
    received[13 + sequence.prbs_start + 5] ^= 1
    received[13 + sequence.prbs_start + 90] ^= 1
    errors, _ = lane.compare_stream("test", received, sequence)
    assert errors == 2


def test_compare_counts_unsettled_bits_both_ways():
    sequence = stimulus.lane_sequence()
    received = stream_for(sequence, 7)
    prbs = sequence.bits[sequence.prbs_start:]
    one = sequence.prbs_start + int(np.flatnonzero(prbs == 1)[0])
    zero = sequence.prbs_start + int(np.flatnonzero(prbs == 0)[0])
    received[7 + one] = -1
    received[7 + zero] = -1
    errors, _ = lane.compare_stream("test", received, sequence)
    assert errors == 2


def test_compare_without_marker_fails():
    sequence = stimulus.lane_sequence()
    with pytest.raises(ValueError):
        lane.compare_stream("test", np.zeros(400, dtype=int), sequence)


# Sampled levels

def test_sample_levels_marks_midway_as_unknown():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0, 1.2, 0.6, 1.2])
    levels = lane.sample_levels(time, wave, np.array([0.0, 1e-9, 2e-9]), 1.2)
    assert list(levels) == [0, 1, -1]


def test_received_words_rejects_late_data():
    vdd = 1.2
    step = 1e-12
    time = np.arange(0, 40e-9, step)
    clock = np.where((time % 4e-9) < 2e-9, 0.0, vdd)
    wave = {"v(rck_logic)": clock}
    for bit in range(8):
        wave[f"v(r{bit})"] = np.full_like(time, vdd if bit % 2 else 0.0)

    # Move bit 3 to change 50 ps after the rising edges at 2, 6, 10 ns
    late = ((time % 4e-9) > 2.05e-9).astype(float) * vdd
    wave["v(r3)"] = late
    words = lane.received_words(time, wave, vdd)
    assert np.all(words[:, 1] == 1)
    assert np.all(words[:, 0] == 0)
    assert np.all(words[:, 3] == -1)


# Transmit origin

def test_transmit_origin_known_delay():
    sequence = stimulus.lane_sequence()
    step = 1e-12
    start = 5e-9
    time = np.arange(0, start + (len(sequence.bits) + 4) * UI, step)
    index = np.clip(((time - start) // UI).astype(int), 0, len(sequence.bits) - 1)
    levels = np.where(time < start, -1.0, np.where(sequence.bits[index] == 1, 1.0, -1.0))
    wave = np.convolve(levels, np.ones(30) / 30, mode="same") * 0.15
    origin = lane.transmit_origin(time, wave, sequence, start + 2 * UI)
    assert origin == pytest.approx(start, abs=3e-12)
    with pytest.raises(Exception):
        lane.transmit_origin(time, np.full_like(time, -0.15), sequence, start)
