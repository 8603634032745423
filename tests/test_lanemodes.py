# Half-speed, idle and wake figures

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import datapath, lanecompare, lanemeasure, lanemodes, measure, stimulus  # noqa: E402

UI = stimulus.UI


# Half-speed sequence

def test_half_sequence_doubles_every_bit():
    sequence = lanemodes.half_sequence()
    assert len(sequence.bits) % stimulus.WORD_BITS == 0
    assert np.array_equal(sequence.bits[0::2], sequence.bits[1::2])
    prbs = sequence.bits[sequence.prbs_start:sequence.prbs_start + sequence.prbs_length:2]
    assert np.array_equal(prbs, measure.prbs7(127))
    assert sequence.burst_start % 2 == 0 and sequence.prbs_start % 2 == 0


def test_half_marker_found_once():
    sequence = lanemodes.half_sequence()
    assert measure.find_marker(sequence.bits, lanemodes.HALF_MARKER) == sequence.marker_start
    assert lanemeasure.find_latency(sequence.bits, sequence) == 0


# Training log

def test_sample_choice_from_last_report(tmp_path):
    path = tmp_path / "train_half.log"
    path.write_text("die B lane 0: code 40, window 10 to 70, sample 0, slip 3, errors 0\n"
                    "die B lane 1: code 41, window 11 to 71, sample 0, slip 3, errors 0\n"
                    "die B lane 0: code 44, window 12 to 76, sample 1, slip 2, errors 0\n")
    assert lanemodes.read_sample_choice(path) == (44, 12, 76, 1)
    assert lanemodes.read_sample_choice(path, lane=1) == (41, 11, 71, 0)


def test_sample_choice_missing(tmp_path):
    with pytest.raises(lanemodes.ModeError, match="missing case log"):
        lanemodes.read_sample_choice(tmp_path / "none.log")
    path = tmp_path / "train_half.log"
    path.write_text("die B lane 0: code 40, window 10 to 70\n")
    with pytest.raises(lanemodes.ModeError, match="no report of lane 0"):
        lanemodes.read_sample_choice(path)


# Half-speed reading

def placed(sequence, arrival, phase, parity, flips=()):
    """Decisions of one slicer on every line bit of its parity, with the bits in FLIPS read wrong."""
    bits = np.arange(parity, len(sequence.bits), 2)
    times = arrival + bits * UI + phase
    levels = sequence.bits[bits].copy()
    for bit in flips:
        levels[bits == bit] ^= 1
    return times, levels


def test_half_errors_known_answer():
    sequence = lanemodes.half_sequence()
    arrival = 10e-9
    flipped = sequence.prbs_start + 21
    decisions = {"e": placed(sequence, arrival, 100e-12, 0), "o": placed(sequence, arrival, 120e-12, 1, [flipped])}
    phases = lanecompare.read_phases({"e": decisions["e"], "o": placed(sequence, arrival, 120e-12, 1)},
                                     sequence, arrival)
    assert phases["e"][1] == 0 and phases["o"][1] == 1
    first, last = sequence.burst_start, sequence.prbs_start + sequence.prbs_length
    reads = lanemodes.half_reads(decisions, phases, sequence, arrival, first, last)
    errors = lanemodes.half_errors(reads, sequence, first // 2, last // 2)
    assert errors == {"e": 0, "o": 1}


def test_half_errors_count_unread_bits():
    sequence = lanemodes.half_sequence()
    first = sequence.prbs_start // 2
    reads = {"e": {index: int(sequence.bits[2 * index]) for index in range(first, first + 10)}}
    assert lanemodes.half_errors(reads, sequence, first, first + 12) == {"e": 2}
    with pytest.raises(lanemodes.ModeError):
        lanemodes.half_errors(reads, sequence, first, len(sequence.bits))


def test_kept_sample_nearer_the_centre():
    phases = {"e": (150e-12, 0), "o": (140e-12, 1)}
    instants = {"e": 20e-12, "o": 20e-12}
    offsets = lanemodes.sample_offsets(phases, instants, centre=500e-12)
    assert offsets["e"] == pytest.approx(-370e-12)
    assert offsets["o"] == pytest.approx(120e-12)
    assert lanemodes.kept_chain(offsets) == "o"
    with pytest.raises(lanemodes.ModeError):
        lanemodes.sample_offsets(phases, {"e": 0.0}, 500e-12)


# Idle currents

def test_supply_currents_known_answer():
    time = np.linspace(0, 10e-9, 101)
    wave = {"i(vsup_ser8)": np.full(time.size, -2e-6), "i(vsup_txclk)": -1e-6 * (time > 5e-9)}
    currents = lanemodes.supply_currents(time, wave, ["ser8", "txclk"], 2e-9, 10e-9)
    assert currents["ser8"] == pytest.approx(2e-6)
    assert currents["txclk"] == pytest.approx(0.625e-6, rel=0.03)


def test_supply_currents_refuse_missing_trace_and_window():
    time = np.linspace(0, 10e-9, 101)
    wave = {"i(vsup_ser8)": np.full(time.size, -2e-6)}
    with pytest.raises(lanecompare.CompareError, match="no trace i\\(vsup_demux\\)"):
        lanemodes.supply_currents(time, wave, ["demux"], 2e-9, 10e-9)
    with pytest.raises(lanemodes.ModeError):
        lanemodes.supply_currents(time, wave, ["ser8"], 2e-9, 20e-9)
    wave["i(vsup_ser8)"][50] = np.nan
    with pytest.raises(lanecompare.CompareError):
        lanemodes.supply_currents(time, wave, ["ser8"], 2e-9, 10e-9)


# Wake

def test_error_free_from_known_answer():
    times = np.arange(10) * 1e-9
    bits = np.array([3, 4, 4, 5, 6, 7, 8, 9, 10, 11])
    sent = np.zeros(20, dtype=int)
    levels = np.zeros(10, dtype=int)
    levels[3] = 1
    assert lanemodes.error_free_from(times, bits, levels, sent) == (4e-9, 6)
    levels[3] = 0
    assert lanemodes.error_free_from(times, bits, levels, sent) == (2e-9, 8)
    levels[-1] = -1
    with pytest.raises(lanemodes.ModeError, match="never runs free"):
        lanemodes.error_free_from(times, bits, levels, sent)
    with pytest.raises(lanemodes.ModeError):
        lanemodes.error_free_from([], [], [], sent)


def test_common_mode_settling_known_answer():
    time = np.linspace(0, 600e-9, 60001)
    enable = 10e-9
    common = 0.6 + 0.1 * np.exp(-np.clip(time - enable, 0, None) / 50e-9)
    common[time < enable] = 0.7
    settle, final = lanemodes.common_mode_settling(time, common, enable)
    # 0.1 exp(-t / 50 ns) falls to 10 mV at 115.1 ns, and the average lags by 4 ns
    assert settle == pytest.approx(115.1e-9 + 4e-9, abs=0.2e-9)
    assert final == pytest.approx(0.6, abs=1e-4)


def test_common_mode_still_moving_fails():
    time = np.linspace(0, 300e-9, 30001)
    common = 0.6 + 0.05 * time / 300e-9
    with pytest.raises(datapath.SamplingError, match="still moves"):
        lanemodes.common_mode_settling(time, common, 10e-9)


def test_wake_sequence_marker_after_the_wake():
    edges = 6e-9 + stimulus.WORD_PERIOD * np.arange(200)
    sequence = lanemodes.wake_sequence(15e-9, edges, 100e-9)
    assert len(sequence.bits) % stimulus.WORD_BITS == 0
    assert sequence.marker_start * UI > 115e-9 - edges[0]
    assert lanemeasure.find_latency(sequence.bits, sequence) == 0
    reference = sequence.bits[sequence.prbs_start:sequence.prbs_start + sequence.prbs_length]
    assert np.array_equal(reference, measure.prbs7(127))
    with pytest.raises(lanemodes.ModeError):
        lanemodes.wake_sequence(15e-9, edges[:10], 100e-9)
