# Lane bench helpers

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawhide import lanemeasure, measure, stimulus  # noqa: E402
from rawhide.spice import SpiceError  # noqa: E402

UI = stimulus.UI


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


# Bit compare

BURST_AND_PRBS = 32 + 127


def stream_for(sequence, latency, tail=24):
    return np.concatenate([np.zeros(latency, dtype=int), sequence.bits, np.zeros(tail, dtype=int)])


def sent_positions(sequence, value, count, first=None):
    """Indices in the sequence of the first count PRBS bits of the given value."""
    first = sequence.prbs_start if first is None else first
    stop = sequence.prbs_start + sequence.prbs_length
    return first + np.flatnonzero(sequence.bits[first:stop] == value)[:count]


def test_compare_finds_latency_and_counts_errors():
    sequence = stimulus.lane_sequence()
    received = stream_for(sequence, 13)
    assert lanemeasure.compare_stream("test", received, sequence) == (0, BURST_AND_PRBS)
    received[13 + sequence.prbs_start + 5] ^= 1
    received[13 + sequence.prbs_start + 90] ^= 1
    received[13 + sequence.prbs_start + 126] ^= 1
    assert lanemeasure.compare_stream("test", received, sequence) == (3, BURST_AND_PRBS)


@pytest.mark.parametrize("flipped", [[0], [1, 30], [31]])
def test_compare_counts_burst_errors(flipped):
    sequence = stimulus.lane_sequence()
    received = stream_for(sequence, 5)
    received[5 + sequence.burst_start + np.array(flipped)] ^= 1
    errors, compared = lanemeasure.compare_stream("test", received, sequence)
    print("burst bits flipped", flipped, "errors", errors)
    assert (errors, compared) == (len(flipped), BURST_AND_PRBS)


@pytest.mark.parametrize("unknown_ones, unknown_zeros", [(1, 0), (0, 1), (3, 0), (0, 2), (3, 2)])
def test_compare_counts_unsettled_bits_as_errors(unknown_ones, unknown_zeros):
    sequence = stimulus.lane_sequence()
    received = stream_for(sequence, 7)
    ones = sent_positions(sequence, 1, unknown_ones)
    zeros = sent_positions(sequence, 0, unknown_zeros)
    received[7 + np.concatenate([ones, zeros]).astype(int)] = -1
    errors, compared = lanemeasure.compare_stream("test", received, sequence)
    unknown = unknown_ones + unknown_zeros
    assert (errors, compared) == (unknown, BURST_AND_PRBS - unknown)


def test_compare_counts_unsettled_burst_bits():
    sequence = stimulus.lane_sequence()
    received = stream_for(sequence, 7)
    received[7 + sequence.burst_start + np.array([2, 3])] = -1
    assert lanemeasure.compare_stream("test", received, sequence) == (2, BURST_AND_PRBS - 2)


@pytest.mark.parametrize("position", [0, 7, 8, 15])
def test_compare_needs_a_settled_marker(position):
    sequence = stimulus.lane_sequence()
    received = stream_for(sequence, 7)
    received[7 + sequence.marker_start + position] = -1
    with pytest.raises(ValueError, match="marker not found"):
        lanemeasure.compare_stream("test", received, sequence)


@pytest.mark.parametrize("cut", [1, 10, 127, 140])
def test_compare_counts_missing_bits_as_errors(cut):
    sequence = stimulus.lane_sequence()
    end = 3 + sequence.prbs_start + sequence.prbs_length - cut
    received = stream_for(sequence, 3)[:end]
    received[3 + sequence.burst_start] ^= 1
    errors, compared = lanemeasure.compare_stream("test", received, sequence)
    assert (errors, compared) == (cut + 1, BURST_AND_PRBS - cut)


CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name, latency", [("lane_tt_words.csv", 24), ("lane_tt_slicers.csv", 17)])
def test_compare_on_a_transistor_lane_capture(name, latency):
    sequence = stimulus.lane_sequence()
    received = np.loadtxt(CASES / name, dtype=int, delimiter=",").reshape(-1)
    assert lanemeasure.find_latency(received, sequence) == latency
    assert lanemeasure.compare_stream("tt capture", received, sequence) == (0, BURST_AND_PRBS)

    # Spoil one burst bit and one PRBS bit
    received[latency + sequence.burst_start + 3] ^= 1
    received[latency + sequence.prbs_start + 60] = -1
    assert lanemeasure.compare_stream("tt capture", received, sequence) == (2, BURST_AND_PRBS - 1)


def test_compare_rejects_bad_streams():
    sequence = stimulus.lane_sequence()
    with pytest.raises(ValueError, match="marker not found"):
        lanemeasure.compare_stream("test", np.zeros(400, dtype=int), sequence)
    with pytest.raises(ValueError, match="2 times"):
        lanemeasure.compare_stream("test", np.concatenate([sequence.bits, sequence.bits]), sequence)
    with pytest.raises(ValueError, match="0, 1 or -1"):
        lanemeasure.compare_stream("test", np.full(400, 2), sequence)
    with pytest.raises(ValueError, match="0, 1 or -1"):
        lanemeasure.compare_stream("test", [], sequence)
    with pytest.raises(ValueError, match="shorter"):
        lanemeasure.compare_stream("test", [1, 0, 1], sequence)


# Sampled levels

@pytest.mark.parametrize("value, level", [
    (1.2, 1), (0.0, 0), (0.87, 1), (0.33, 0),
    (0.82, -1), (0.38, -1), (0.6, -1), (0.7, -1), (0.5, -1),
])
def test_sample_levels_unknown_band(value, level):
    time = np.array([0.0, 1e-9])
    levels = lanemeasure.sample_levels(time, np.full(2, value), np.array([0.5e-9]), 1.2)
    print(f"{value} V reads {levels[0]}")
    assert levels.tolist() == [level]


def test_sample_levels_interpolates_at_the_instants():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0, 1.2, 0.6, 1.2])
    levels = lanemeasure.sample_levels(time, wave, np.array([0.0, 1e-9, 2e-9, 0.25e-9, 2.9e-9]), 1.2)
    assert levels.tolist() == [0, 1, -1, 0, 1]


def test_sample_levels_outside_data():
    with pytest.raises(ValueError, match="outside"):
        lanemeasure.sample_levels(np.array([0.0, 1e-9]), np.zeros(2), np.array([1.5e-9]), 1.2)


# Received words

VDD = 1.2
WORD_PERIOD = 4e-9


def logic_wave(words, changes=None, step=5e-12):
    """rck_logic rising at 2, 6, 10 ns and bit b of word k driven from 4 k ns on.

    changes maps a bit to the time, relative to the rising edges, at which it switches. A bit that
    switches after an edge takes the value that this edge captures one edge period earlier.
    """
    changes = changes or {}
    count = len(words)
    time = np.arange(0.0, (count + 0.5) * WORD_PERIOD, step)
    wave = {"v(rck_logic)": np.where((time % WORD_PERIOD) < WORD_PERIOD / 2, 0.0, VDD)}
    for bit in range(8):
        shift = changes.get(bit, -WORD_PERIOD / 2)
        lead = shift - WORD_PERIOD if shift > 0 else shift
        index = np.floor((time - WORD_PERIOD / 2 - lead) / WORD_PERIOD).astype(int)
        wave[f"v(r{bit})"] = words[np.clip(index, 0, count - 1), bit] * VDD
    return time, wave


def test_received_words_in_order():
    words = measure.prbs7(80).reshape(10, 8)
    time, wave = logic_wave(words)
    received = lanemeasure.received_words(time, wave, VDD)
    print("received", received.shape)
    assert np.array_equal(received, words)


@pytest.mark.parametrize("changes, unknown", [
    ({3: 50e-12}, 3),
    ({5: -50e-12}, 5),
    ({0: 150e-12}, 0),
    ({7: -150e-12}, 7),
])
def test_received_words_reject_data_inside_the_window(changes, unknown):
    words = measure.prbs7(128).reshape(16, 8)
    time, wave = logic_wave(words, changes)
    received = lanemeasure.received_words(time, wave, VDD)

    # Find the words whose bit moves near their own edge
    changed = np.flatnonzero(words[1:, unknown] != words[:-1, unknown])
    moving = changed if changes[unknown] > 0 else changed + 1
    print("bit", unknown, "moves near the edges of words", moving.tolist())
    assert moving.size > 2
    assert np.all(received[moving, unknown] == -1)
    steady = np.setdiff1d(np.arange(16), moving)
    assert np.array_equal(received[steady, unknown], words[steady, unknown])
    others = [bit for bit in range(8) if bit != unknown]
    assert np.array_equal(received[:, others], words[:, others])


@pytest.mark.parametrize("changes", [{3: 250e-12}, {3: -250e-12}])
def test_received_words_accept_data_outside_the_window(changes):
    words = measure.prbs7(80).reshape(10, 8)
    time, wave = logic_wave(words, changes)
    received = lanemeasure.received_words(time, wave, VDD)
    assert np.array_equal(received, words)


def test_received_words_need_every_trace():
    words = measure.prbs7(80).reshape(10, 8)
    time, wave = logic_wave(words)
    del wave["v(r6)"]
    with pytest.raises(SpiceError, match="v\\(r6\\)"):
        lanemeasure.received_words(time, wave, VDD)
    with pytest.raises(ValueError, match="rising edge"):
        lanemeasure.received_words(time, dict(wave, **{"v(rck_logic)": np.zeros(time.size)}), VDD)


# Slicer stream

def slicer_wave(bits, step=5e-12):
    """clke rising at 0.5 + k ns and clko at 1 + k ns, each output valid from 300 to 600 ps after
    its own rising edge and midway otherwise, which leaves little room for the read time."""
    half = bits.size // 2
    time = np.arange(0.0, half * 1e-9 + 1.5e-9, step)
    wave = {}
    for name, delay, values in (("e", 0.5e-9, bits[0::2]), ("o", 1.0e-9, bits[1::2])):
        since = time - delay
        index = np.floor(since / 1e-9).astype(int)
        running = (since >= 0) & (index < values.size)
        wave[f"v(clk{name})"] = np.where(running & ((since % 1e-9) < 0.5e-9), VDD, 0.0)
        valid = running & ((since % 1e-9) >= 300e-12) & ((since % 1e-9) < 600e-12)
        wave[f"v(q{name})"] = np.where(valid, values[np.clip(index, 0, values.size - 1)] * VDD, VDD / 2)
    return time, wave


def test_slicer_stream_interleaves_both_slicers():
    bits = measure.prbs7(40)
    time, wave = slicer_wave(bits)
    stream, edges = lanemeasure.slicer_stream(time, wave, VDD)
    print("slicer stream", "".join(map(str, stream)))
    assert np.array_equal(stream, bits)
    assert np.allclose(edges, 0.5e-9 + 0.5e-9 * np.arange(bits.size), rtol=0, atol=3e-12)


def test_slicer_stream_needs_clocks():
    bits = measure.prbs7(40)
    time, wave = slicer_wave(bits)
    wave["v(clke)"] = np.zeros(time.size)
    wave["v(clko)"] = np.zeros(time.size)
    with pytest.raises(ValueError, match="rising edge"):
        lanemeasure.slicer_stream(time, wave, VDD)
    del wave["v(qo)"]
    with pytest.raises(SpiceError, match="qo"):
        lanemeasure.slicer_stream(time, wave, VDD)


# Transmit origin

def transmit_wave(sequence, start, marker_shift=0.0, burst_shift=0.0, step=1e-12, rise=30e-12, shifts=None):
    """Trapezoidal pad voltage of the sequence from start, with the marker's rising edge and the
    burst's edges moved by the given times, and the edge of bit k by shifts[k] besides."""
    shifts = shifts or {}
    bits = sequence.bits
    burst = range(sequence.burst_start, sequence.burst_start + sequence.burst_length + 1)
    knot_times = [0.0]
    knot_values = [-0.15]
    level = -0.15
    for k in range(len(bits)):
        value = 0.15 if bits[k] else -0.15
        if value == level:
            continue
        edge = start + k * UI
        if k == sequence.marker_start:
            edge += marker_shift
        elif k in burst:
            edge += burst_shift
        edge += shifts.get(k, 0.0)
        knot_times += [edge - rise / 2, edge + rise / 2]
        knot_values += [level, value]
        level = value
    time = np.arange(0.0, start + (len(bits) + 4) * UI, step)
    return time, np.interp(time, knot_times, knot_values)


@pytest.mark.parametrize("marker_shift, burst_shift, expected", [
    (0.0, 0.0, 0.0),
    (20e-12, 0.0, 0.0),
    (-20e-12, 0.0, 0.0),
    (0.0, 15e-12, 15e-12),
    (0.0, -15e-12, -15e-12),
])
def test_transmit_origin_from_the_burst(marker_shift, burst_shift, expected):
    sequence = stimulus.lane_sequence()
    start = 5e-9
    time, wave = transmit_wave(sequence, start, marker_shift, burst_shift)
    origin = lanemeasure.transmit_origin(time, wave, sequence, start + 2 * UI)
    print(f"origin {(origin - start) * 1e12:.2f} ps from the true start")
    assert origin - start == pytest.approx(expected, abs=0.05e-12)


def test_transmit_origin_from_the_burst_edges_inside_it():
    print("origin: the burst's first edge 20 ps late, its second and last 31 ps late")
    sequence = stimulus.lane_sequence()
    start = 5e-9
    first = sequence.burst_start
    shifts = {first: 20e-12, first + 1: 31e-12, first + sequence.burst_length - 1: 31e-12}
    time, wave = transmit_wave(sequence, start, shifts=shifts)
    origin = lanemeasure.transmit_origin(time, wave, sequence, start + 2 * UI)
    print(f"origin {(origin - start) * 1e12:.3f} ps from the true start")
    assert origin - start == pytest.approx(2e-12, abs=0.05e-12)


def test_transmit_origin_needs_edges():
    sequence = stimulus.lane_sequence()
    start = 5e-9
    time, wave = transmit_wave(sequence, start)
    with pytest.raises(ValueError, match="marker edge"):
        lanemeasure.transmit_origin(time, np.full_like(time, -0.15), sequence, start)

    # Hold the pad after the first ten bits of the burst
    held = np.where(time > start + (sequence.burst_start + 10) * UI, 0.15, wave)
    with pytest.raises(ValueError, match="burst edges"):
        lanemeasure.transmit_origin(time, held, sequence, start + 2 * UI)


# Eye plot

def test_plot_eye_writes_a_png(tmp_path):
    import matplotlib  # noqa: F401  (a missing package fails the test)
    bits = measure.prbs7(40)
    time = np.arange(0.0, 40 * UI, 1e-12)
    wave = np.interp(time, UI * np.arange(40) + UI / 2, np.where(bits == 1, 0.15, -0.15))
    result = measure.eye(time, wave, bits[2:36], 2 * UI, UI)
    path = tmp_path / "eye.png"
    lanemeasure.plot_eye(path, time, wave, 2 * UI, 36 * UI, result["centre_s"], result)
    print("plot", path.stat().st_size, "bytes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError, match="no data"):
        lanemeasure.plot_eye(path, time, wave, 10 * UI, 10 * UI + 0.5e-12, result["centre_s"])
