# Lane model against the transistor lane

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawhide import lanecompare, lanemeasure, measure, stimulus  # noqa: E402
from rawhide.lanecompare import CompareError  # noqa: E402
from test_spice import fake_ngspice  # noqa: E402,F401

UI = stimulus.UI
PS = 1e-12
VDD = 1.2
CASES = ROOT / "tests" / "cases"

# Trapezoid pad waveform: levels of plus and minus LEVEL, ramps of RISE centred on each boundary
LEVEL = 0.1
RISE = 100 * PS


def trapezoid(bits, start, step=1 * PS, level=LEVEL, rise=RISE, tail=2):
    """Pad voltage with bit k crossing at START + k UI and a long zero before bit 0."""
    knot_times = [start - 10 * UI]
    knot_values = [-level]
    previous = 0
    for k, bit in enumerate(bits):
        if bit != previous:
            edge = start + k * UI
            knot_times += [edge - rise / 2, edge + rise / 2]
            knot_values += [knot_values[-1], level if bit else -level]
            previous = bit
    time = start - 2 * UI + step * np.arange(int(round((len(bits) + tail + 2) * UI / step)))
    return time, np.interp(time, knot_times, knot_values)


def stretch(bits):
    """Bits 40 to 100 of the lane sequence's PRBS moved to boundaries without an edge."""
    first, last = 40, 100
    while bits[first] != bits[first - 1]:
        first += 1
    while bits[last] != bits[last - 1]:
        last -= 1
    return first, last


def edges_inside(bits, first, last):
    return int(np.count_nonzero(bits[first + 1:last] != bits[first:last - 1]))


# Waveform difference

ARRIVAL = 12.0 * 1e-9


def pair(shift=0.0, model_scale=1.0, model_offset=0.0):
    """Model on its own bit grid and a lane that arrives SHIFT after ARRIVAL."""
    bits = stimulus.lane_sequence().bits
    model_time, model = trapezoid(bits, 0.0)
    lane_time, lane = trapezoid(bits, ARRIVAL + shift)
    return bits, model_time, model_scale * model + model_offset, lane_time, lane


def test_rms_of_a_known_offset():
    bits, model_time, model, lane_time, lane = pair(model_offset=0.010)
    first, last = stretch(bits)
    pct, rms, swing = lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL)
    print(f"10 mV offset: {rms * 1e3:.3f} mV rms, swing {swing * 1e3:.1f} mV, {pct:.3f} %")
    assert rms == pytest.approx(0.010, rel=1e-6)
    assert swing == pytest.approx(2 * LEVEL, rel=1e-6)
    assert pct == pytest.approx(5.0, rel=1e-5)


def test_rms_of_a_halved_copy():
    bits, model_time, model, lane_time, lane = pair(model_scale=0.5)
    first, last = stretch(bits)
    pct, rms, swing = lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL)

    # A ramp of RISE spends its time at v squared of a third of the level's square
    ramps = edges_inside(bits, first, last)
    lane_rms = LEVEL * np.sqrt(1 - (2 / 3) * ramps * RISE / ((last - first) * UI))
    print(f"halved copy: {ramps} ramps, {rms * 1e3:.3f} mV rms against {lane_rms * 0.5e3:.3f} mV, {pct:.3f} %")
    assert rms == pytest.approx(0.5 * lane_rms, rel=2e-3)
    assert pct == pytest.approx(100 * 0.5 * lane_rms / (2 * LEVEL), rel=2e-3)


@pytest.mark.parametrize("shift", [20 * PS, -20 * PS, 50 * PS])
def test_rms_of_a_shifted_copy(shift):
    bits, model_time, model, lane_time, lane = pair(shift=shift)
    first, last = stretch(bits)
    pct, rms, swing = lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL)

    # Two ramps of RISE apart by d differ by a trapezoid of height 2 LEVEL d / RISE
    ramps = edges_inside(bits, first, last)
    delay = abs(shift)
    height = 2 * LEVEL * delay / RISE
    expected = np.sqrt(ramps * height ** 2 * (RISE - delay / 3) / ((last - first) * UI))
    print(f"lane {shift / PS:+.0f} ps late: {rms * 1e3:.3f} mV rms against {expected * 1e3:.3f} mV, {pct:.3f} %")
    assert rms == pytest.approx(expected, rel=5e-3)
    assert swing == pytest.approx(2 * LEVEL, rel=1e-6)


def test_rms_is_aligned_by_the_arrival_and_not_by_the_waveforms():
    bits, model_time, model, lane_time, lane = pair(shift=30 * PS)
    first, last = stretch(bits)
    told, _, _ = lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL)
    true, _, _ = lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL + 30 * PS)
    print(f"arrival 30 ps early: {told:.3f} %, on time: {true:.4f} %")
    assert true == pytest.approx(0.0, abs=1e-6)
    assert told > 5.0


def test_rms_of_an_inverted_model():
    bits, model_time, model, lane_time, lane = pair(model_scale=-1.0)
    first, last = stretch(bits)
    pct, _, _ = lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL)
    ramps = edges_inside(bits, first, last)
    lane_rms = LEVEL * np.sqrt(1 - (2 / 3) * ramps * RISE / ((last - first) * UI))
    print(f"inverted model: {pct:.2f} %")
    assert pct == pytest.approx(100 * 2 * lane_rms / (2 * LEVEL), rel=2e-3)


def test_swing_needs_both_levels_and_the_right_sign():
    bits = np.array([0] * 6 + [1, 0] * 6)
    time, volts = trapezoid(bits, 1e-9)
    with pytest.raises(CompareError, match="both levels"):
        lanecompare.settled_swing(time, volts, bits, 1e-9)
    bits = np.array([0] * 5 + [1] * 5 + [0, 1] * 4)
    time, volts = trapezoid(bits, 1e-9)
    assert lanecompare.settled_swing(time, volts, bits, 1e-9) == pytest.approx(2 * LEVEL, rel=1e-6)
    with pytest.raises(CompareError, match="below"):
        lanecompare.settled_swing(time, -volts, bits, 1e-9)


def test_rms_fails_on_missing_nan_or_short_waveforms():
    bits, model_time, model, lane_time, lane = pair()
    first, last = stretch(bits)
    spoiled = lane.copy()
    spoiled[lane.size // 2] = np.nan
    print("NaN in the lane, NaN in the model, no lane, a lane cut short, bits out of range")
    with pytest.raises(CompareError, match="not finite"):
        lanecompare.wave_rms_pct(model_time, model, lane_time, spoiled, bits, first, last, ARRIVAL)
    with pytest.raises(CompareError, match="not finite"):
        lanecompare.wave_rms_pct(model_time, np.where(model > 0, np.nan, model), lane_time, lane, bits, first, last,
                                 ARRIVAL)
    with pytest.raises(CompareError, match="missing"):
        lanecompare.wave_rms_pct(model_time, model, lane_time, None, bits, first, last, ARRIVAL)
    cut = lane_time < ARRIVAL + 60 * UI
    with pytest.raises(CompareError, match="does not cover"):
        lanecompare.wave_rms_pct(model_time, model, lane_time[cut], lane[cut], bits, first, last, ARRIVAL)
    with pytest.raises(CompareError, match="do not lie"):
        lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, len(bits) + 1, ARRIVAL)
    with pytest.raises(CompareError, match="arrival is not a finite number"):
        lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, float("nan"))


def read_case():
    lines = (CASES / "lane_tt_pad.csv").read_text().splitlines()
    fields = lines[1][2:].split()
    header = {fields[k]: float(fields[k + 1]) for k in range(0, len(fields), 2)}
    values = np.loadtxt(CASES / "lane_tt_pad.csv", delimiter=",", comments="#")
    time = header["start_ps"] * PS + header["step_ps"] * PS * np.arange(len(values))
    return header, time, values[:, 0] * 1e-3, values[:, 1] * 1e-3


def test_rms_on_a_recorded_tt_stretch():
    header, time, model, lane = read_case()
    bits = stimulus.lane_sequence().bits
    first, last = int(header["first_bit"]), int(header["last_bit"])
    arrival = header["arrival_ps"] * PS

    # The lane's samples sit on the model's grid moved by the arrival
    def pct(model_volts, moved=0.0):
        return lanecompare.wave_rms_pct(time, model_volts, time + arrival, lane, bits, first, last, arrival + moved)

    aligned, rms, swing = pct(model)
    late, _, _ = pct(model, 20 * PS)
    early, _, _ = pct(model, -20 * PS)
    halved, _, _ = pct(0.5 * model)
    print(f"recorded tt: {aligned:.2f} % ({rms * 1e3:.2f} mV of {swing * 1e3:.1f} mV), "
          f"arrival 20 ps late {late:.2f} %, 20 ps early {early:.2f} %, halved model {halved:.2f} %")
    assert swing == pytest.approx(0.1951, abs=0.0005)
    assert aligned == pytest.approx(1.09, abs=0.03)
    assert late == pytest.approx(4.97, abs=0.05)
    assert early == pytest.approx(3.63, abs=0.05)
    assert halved == pytest.approx(23.25, abs=0.05)


# Arrival

def test_arrival_from_the_marker():
    sequence = stimulus.sweep_sequence(2).sequence
    start = 3.1e-9
    time, volts = trapezoid(sequence.bits, start, step=2 * PS)
    arrival = lanecompare.rx_arrival(time, volts, sequence, start + 4 * UI)
    print(f"arrival {arrival * 1e9:.4f} ns for {start * 1e9:.4f} ns")
    assert arrival == pytest.approx(start, abs=0.01 * PS)
    with pytest.raises(CompareError, match="no marker edge"):
        lanecompare.rx_arrival(time, np.full(time.size, -LEVEL), sequence, start)
    with pytest.raises(CompareError, match="not finite"):
        lanecompare.rx_arrival(time, np.where(time > start, np.nan, volts), sequence, start)


# Eye height

@pytest.mark.parametrize("model, lane, expected", [
    (0.17934, 0.17988, 0.3002),
    (0.17988, 0.17934, 0.3011),
    (0.09, 0.18, 50.0),
    (0.27, 0.18, 50.0),
    (0.18, 0.09, 100.0),
])
def test_eye_height_error(model, lane, expected):
    error = lanecompare.eye_height_error_pct(model, lane)
    print(f"model {model * 1e3:.2f} mV, lane {lane * 1e3:.2f} mV: {error:.4f} %")
    assert error == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("model, lane, message", [
    (0.18, 0.0, "closed"),
    (0.18, -0.02, "closed"),
    (float("nan"), 0.18, "not a finite number"),
    (0.18, float("nan"), "not a finite number"),
    (None, 0.18, "not a finite number"),
])
def test_eye_height_error_fails(model, lane, message):
    with pytest.raises(CompareError, match=message):
        lanecompare.eye_height_error_pct(model, lane)


# Window-edge plan and count

def test_edge_codes_of_a_middle_window():
    plan = lanecompare.edge_codes(48, 90)
    print("window 48 to 90:", plan)
    assert plan == [(46, "low", True), (50, "low", False), (92, "high", True), (88, "high", False)]


@pytest.mark.parametrize("low, high, codes", [
    (0, 63, [2, 65, 61]),
    (1, 63, [3, 65, 61]),
    (64, 127, [62, 66, 125]),
    (0, 127, [2, 125]),
    (2, 125, [0, 4, 127, 123]),
    (3, 126, [1, 5, 124]),
])
def test_edge_codes_at_the_ends_of_the_range(low, high, codes, capsys):
    plan = lanecompare.edge_codes(low, high)
    print(f"window {low} to {high}:", plan)
    assert [code for code, _, _ in plan] == codes
    left_out = 4 - len(codes)
    assert capsys.readouterr().out.count("is left out") == left_out


def test_edge_codes_need_a_window():
    with pytest.raises(CompareError):
        lanecompare.edge_codes(90, 48)
    with pytest.raises(CompareError):
        lanecompare.edge_codes(10, 128)


AGREED = [(46, True, 31), (50, False, 0), (92, True, 12), (88, False, 0)]


def test_no_misses_where_every_run_agrees():
    assert lanecompare.window_edge_misses(AGREED) == 0
    assert lanecompare.window_edge_misses(AGREED[::-1]) == 0


@pytest.mark.parametrize("changed, misses", [
    ({46: 0}, 1),
    ({50: 3}, 1),
    ({92: 0, 88: 1}, 2),
    ({88: 1}, 1),
    ({46: 0, 50: 2, 92: 0, 88: 64}, 4),
])
def test_misses_counted_in_both_orders(changed, misses):
    results = [(code, outside, changed.get(code, errors)) for code, outside, errors in AGREED]
    print("runs", results)
    assert lanecompare.window_edge_misses(results) == misses
    assert lanecompare.window_edge_misses(results[::-1]) == misses


@pytest.mark.parametrize("bad", [float("nan"), -1, 2.0, None, True])
def test_misses_need_counts(bad):
    with pytest.raises(CompareError, match="not a count"):
        lanecompare.window_edge_misses([(46, True, bad)])


# Reading the edge sweeps as on the window

PHASE = 267 * PS
INSTANT = 17 * PS


def slicer_run(bits, arrival, move=0.0, step=5 * PS, drop=None, steps=()):
    """Slicer clocks and outputs of a lane whose clock edges lie PHASE + MOVE after the start of
    their bit, each slicer reading the bit under its edge less INSTANT.

    STEPS holds (time, move): edges due after TIME move by that MOVE instead. DROP leaves one
    pulse of clke out.
    """
    time = np.arange(0.0, arrival + (len(bits) + 6) * UI, step)
    wave = {"time": time}
    for chain, parity in (("e", 0), ("o", 1)):
        starts = np.arange(parity - 4, len(bits) + 2, 2)
        edges = arrival + starts * UI + PHASE
        moves = np.full(edges.size, move)
        for after, moved in steps:
            moves[edges >= after] = moved
        edges = edges + moves
        if drop is not None and chain == "e":
            edges = np.delete(edges, drop)
        read = np.floor((edges - INSTANT - arrival) / UI).astype(int)
        values = np.where((read >= 0) & (read < len(bits)), bits[np.clip(read, 0, len(bits) - 1)], 0)
        clock = np.zeros(time.size)
        output = np.full(time.size, VDD / 2)
        for edge, value in zip(edges, values):
            clock[(time >= edge) & (time < edge + 500 * PS)] = VDD
            output[(time >= edge + 300 * PS) & (time < edge + 600 * PS)] = value * VDD
        wave[f"v(clk{chain})"] = clock
        wave[f"v(q{chain})"] = output
    return wave


def reference_phases(arrival=3e-9):
    sequence = stimulus.lane_sequence()
    wave = slicer_run(sequence.bits, arrival)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    return lanecompare.read_phases(decisions, sequence, arrival)


def test_phases_of_the_run_on_the_window():
    phases = reference_phases()
    print({chain: (phase / PS, parity) for chain, (phase, parity) in phases.items()})
    assert phases["e"][1] == 0 and phases["o"][1] == 1
    for chain in "eo":
        assert phases[chain][0] == pytest.approx(PHASE, abs=0.5 * PS)


def one_code():
    """Sequence and read bits of a sweep of one code."""
    sweep = stimulus.sweep_sequence(1)
    _, first, last = sweep.spans[0]
    return sweep.sequence, first, last


def edge_errors(move, arrival=4e-9, phases=None):
    sequence, first, last = one_code()
    wave = slicer_run(sequence.bits, arrival, move)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    phases = reference_phases() if phases is None else phases
    return lanecompare.window_errors(decisions, phases, sequence, arrival, first, last)


@pytest.mark.parametrize("move", [0.0, 100 * PS, -200 * PS, 220 * PS])
def test_edge_run_inside_the_bit_has_no_errors(move):
    errors, settled, moves = edge_errors(move)
    print(f"samples moved {move / PS:+.0f} ps: {errors} errors, {settled} settled, moves {moves}")
    assert (errors, settled) == (0, 40)
    for chain in "eo":
        assert moves[chain] == pytest.approx(move, abs=1 * PS)


@pytest.mark.parametrize("move, neighbour", [(300 * PS, 1), (-300 * PS, -1), (420 * PS, 1), (-420 * PS, -1)])
def test_edge_run_in_the_next_bit_reads_errors(move, neighbour):
    sequence, first, last = one_code()
    index = np.arange(first, last)
    expected = int(np.count_nonzero(sequence.bits[index] != sequence.bits[index + neighbour]))
    errors, settled, moves = edge_errors(move)
    print(f"samples moved {move / PS:+.0f} ps: {errors} errors, {expected} bits differ from their neighbour")
    assert expected > 12
    assert (errors, settled) == (expected, 40)


def test_edge_run_cut_short_counts_missing_bits():
    sequence, first, last = one_code()
    arrival = 4e-9
    wave = slicer_run(sequence.bits, arrival)
    keep = wave["time"] < arrival + (first + 30) * UI + PHASE
    wave = {name: values[keep] for name, values in wave.items()}
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    errors, settled, _ = lanecompare.window_errors(decisions, reference_phases(), sequence, arrival, first, last)
    print(f"run cut after 30 read bits: {errors} errors, {settled} settled")
    assert settled < 40
    assert errors == 40 - settled


def test_unsettled_reads_are_errors():
    sequence, first, last = one_code()
    arrival = 4e-9
    wave = slicer_run(sequence.bits, arrival)
    edge = arrival + (first + 10) * UI + PHASE
    wave["v(qe)"][(wave["time"] >= edge) & (wave["time"] < edge + 1e-9)] = VDD / 2
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    errors, settled, _ = lanecompare.window_errors(decisions, reference_phases(), sequence, arrival, first, last)
    assert (errors, settled) == (1, 39)


def test_reference_with_a_lost_clock_edge_fails():
    sequence = stimulus.lane_sequence()
    arrival = 3e-9
    wave = slicer_run(sequence.bits, arrival, drop=60)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    with pytest.raises(CompareError, match="both parities"):
        lanecompare.read_phases(decisions, sequence, arrival)


def test_slicer_traces_missing_or_nan_fail():
    sequence, _, _ = one_code()
    wave = slicer_run(sequence.bits, 4e-9)
    missing = dict(wave)
    del missing["v(qo)"]
    with pytest.raises(CompareError, match="no trace v\\(qo\\)"):
        lanecompare.slicer_decisions(wave["time"], missing, VDD)
    spoiled = dict(wave)
    spoiled["v(clke)"] = wave["v(clke)"].copy()
    spoiled["v(clke)"][100] = np.nan
    with pytest.raises(CompareError, match="not finite"):
        lanecompare.slicer_decisions(wave["time"], spoiled, VDD)
    stopped = dict(wave)
    stopped["v(clko)"] = np.zeros(wave["time"].size)
    with pytest.raises(CompareError, match="no rising edge"):
        lanecompare.slicer_decisions(wave["time"], stopped, VDD)


def test_window_errors_need_every_phase():
    sequence, first, last = one_code()
    wave = slicer_run(sequence.bits, 4e-9)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    phases = reference_phases()
    del phases["o"]
    with pytest.raises(CompareError, match="no phase"):
        lanecompare.window_errors(decisions, phases, sequence, 4e-9, first, last)
    with pytest.raises(CompareError, match="no phase"):
        lanecompare.sample_spread(decisions, phases, 4e-9, first, last)


# Sweep sequence and its reading

def test_sweep_sequence_places_every_code_after_the_reference():
    sweep = stimulus.sweep_sequence(2)
    sequence = sweep.sequence
    lane = stimulus.lane_sequence()
    print("sweep of two codes:", len(sequence.bits), "bits, spans", sweep.spans)
    assert sequence.marker_start == lane.marker_start
    assert np.array_equal(sequence.bits[:sequence.prbs_start], lane.bits[:lane.burst_start])
    assert (sequence.prbs_start, sequence.prbs_length) == (32, 8)
    assert sweep.spans == [(5, 56, 96), (12, 112, 152)]
    assert len(sequence.bits) == 160
    assert np.array_equal(sequence.bits[32:], measure.prbs7(128))


@pytest.mark.parametrize("arguments", [{"steps": 0}, {"steps": 2, "settle_words": 0}, {"steps": 1, "read_words": 0}])
def test_sweep_sequence_needs_steps_and_words(arguments):
    with pytest.raises(ValueError):
        stimulus.sweep_sequence(**arguments)


def test_decisions_before_a_time():
    sequence, _, _ = one_code()
    wave = slicer_run(sequence.bits, 4e-9)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    stop = 4e-9 + 20 * UI
    early = lanecompare.decisions_before(decisions, stop)
    for chain in "eo":
        assert np.all(early[chain][0] < stop)
        assert early[chain][0].size == np.count_nonzero(decisions[chain][0] < stop)
    with pytest.raises(CompareError, match="no decision before"):
        lanecompare.decisions_before(decisions, 1e-9)
    with pytest.raises(CompareError, match="not a finite number"):
        lanecompare.decisions_before(decisions, np.nan)


def sweep_wave(moves, arrival=4e-9, drift=None, marker_at=None):
    """Slicers and receiver pads of a sweep whose samples move by MOVES[k] from the settle words of
    its code k on. DRIFT (code index, ps) moves the second half of that code's read bits further.
    MARKER_AT makes the slicers read the marker from that bit on instead of the bits sent."""
    sweep = stimulus.sweep_sequence(len(moves))
    received = sweep.sequence.bits.copy()
    if marker_at is not None:
        received[marker_at:marker_at + stimulus.MARKER.size] = stimulus.MARKER
    steps = []
    for index, ((step_word, first, last), move) in enumerate(zip(sweep.spans, moves)):
        steps.append((arrival + step_word * stimulus.WORD_BITS * UI, move * PS))
        if drift is not None and drift[0] == index:
            steps.append((arrival + (first + last) / 2 * UI, (move + drift[1]) * PS))
    wave = slicer_run(received, arrival, steps=sorted(steps))
    pads = np.interp(wave["time"], *trapezoid(sweep.sequence.bits, arrival, step=5 * PS))
    wave["v(rxp)"] = 0.6 + pads / 2
    wave["v(rxn)"] = 0.6 - pads / 2
    return wave, sweep


def step_times(sweep, arrival=4e-9):
    return [arrival + step_word * stimulus.WORD_BITS * UI + 1e-9 for step_word, _, _ in sweep.spans]


@pytest.mark.parametrize("drift, spread", [(None, 0.0), ((0, 40), 40 * PS), ((1, -30), 30 * PS)])
def test_sample_spread_of_each_code(drift, spread):
    wave, sweep = sweep_wave([-300, -150], drift=drift)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    sequence = sweep.sequence
    phases = lanecompare.read_phases(lanecompare.decisions_before(decisions, step_times(sweep)[0]), sequence, 4e-9)
    found = [lanecompare.sample_spread(decisions, phases, 4e-9, first, last) for _, first, last in sweep.spans]
    print("drift", drift, "spreads in ps", [{c: s / PS for c, s in one.items()} for one in found])
    for index, one in enumerate(found):
        expected = spread if drift is not None and drift[0] == index else 0.0
        for chain in "eo":
            assert one[chain] == pytest.approx(expected, abs=0.5 * PS)


# Bench wiring

def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("lane_bench_compare", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_edge_sweeps_keep_each_edge_together():
    bench = load_bench()
    plan = lanecompare.edge_codes(48, 90)
    sweeps = bench.edge_sweeps(plan)
    print("sweeps", sweeps)
    assert sweeps == {"low": [(46, "low", True), (50, "low", False)],
                      "high": [(92, "high", True), (88, "high", False)]}
    assert bench.edge_sweeps(lanecompare.edge_codes(1, 90))["low"] == [(3, "low", False)]


@pytest.mark.parametrize("text, corner, listed", [
    ("tt", "tt", True),
    ("ss_hot, tt", "tt", True),
    ("tt,ss_hot", "ss_hot", True),
    ("", "tt", False),
    ("ttx", "tt", False),
    ("tt", "tt_hot_high", False),
])
def test_corner_listed_takes_whole_names(text, corner, listed):
    bench = load_bench()
    print(f"{corner} in {text!r}: {bench.corner_listed(text, corner)}")
    assert bench.corner_listed(text, corner) is listed


def test_corner_list_with_a_stray_character_fails():
    with pytest.raises(ValueError, match="not a word"):
        load_bench().corner_listed("tt;ss_hot", "tt")


@pytest.mark.parametrize("low, high", [(10.0, 20.0), (20.0, 10.0)])
def test_sweep_cpu_counts_the_sweeps_and_not_the_lane(low, high):
    bench = load_bench()
    runs = bench.EdgeRuns({}, [], {}, [("low_edge", Path("low"), ""), ("high_edge", Path("high"), "")], 0.0)
    timings = {"lane": (1000.0, 1200.0), "low_edge": (low, low + 1), "high_edge": (high, high + 5)}
    assert bench.sweep_cpu(timings, runs) == pytest.approx(30.0)
    with pytest.raises(KeyError):
        bench.sweep_cpu({"lane": (1000.0, 1200.0), "low_edge": (low, low)}, runs)


def test_code_steps_follow_the_capture_of_each_settle_word():
    bench = load_bench()
    sweep = stimulus.sweep_sequence(2)
    edges = 8e-9 + stimulus.WORD_PERIOD * np.arange(len(sweep.sequence.words) + 8)
    times = bench.code_step_times(edges, sweep)
    print("code steps at", [f"{time * 1e9:.2f} ns" for time in times])
    assert times == pytest.approx([8e-9 + 6 * 4e-9 + 2.2e-9, 8e-9 + 13 * 4e-9 + 2.2e-9], abs=1e-15)
    with pytest.raises(ValueError, match="word clock edges"):
        bench.code_step_times(edges[:20], sweep)


@pytest.mark.parametrize("text, codes", [
    ("48,49,50,51,52", [48, 49, 50, 51, 52]),
    (" 52, 48 ,50", [52, 48, 50]),
    ("0,127", [0, 127]),
])
def test_step_codes_keep_the_order_given(text, codes):
    bench = load_bench()
    found = bench.step_codes(text)
    print(f"{text!r} gives {found}")
    assert found == codes


@pytest.mark.parametrize("text, message", [
    ("", "not a code"),
    ("48,,50", "not a code"),
    ("48,x", "not a code"),
    ("-1,4", "not a code"),
    ("48,128", "outside 0 to 127"),
    ("48,50,48", "given twice"),
])
def test_step_codes_refuse_a_garbled_list(text, message):
    bench = load_bench()
    with pytest.raises(ValueError, match=message):
        bench.step_codes(text)


def test_steps_come_from_the_option_or_the_variable():
    bench = load_bench()
    variable = bench.STEP_CODES_VARIABLE
    assert bench.requested_steps(None, True, {}) is None
    assert bench.requested_steps(None, False, {"OTHER": "1"}) is None
    assert bench.requested_steps(None, True, {variable: "50,49"}) == [50, 49]
    assert bench.requested_steps("51", True, {variable: "50,49"}) == [51]
    with pytest.raises(ValueError, match="needs --edges"):
        bench.requested_steps(None, False, {variable: "50"})
    with pytest.raises(ValueError, match="not a code"):
        bench.requested_steps(None, True, {variable: ""})


def test_step_plan_places_each_code_against_the_window():
    bench = load_bench()
    plan, sweep = bench.step_plan([48, 49, 50, 51, 52], 49, 78)
    print("steps at the window 49 to 78:", plan, "spans", sweep.spans)
    assert plan == [(48, "low", True), (49, "low", False), (50, "low", False), (51, "low", False),
                    (52, "low", False)]
    high, _ = bench.step_plan([80, 79, 78, 77], 49, 78)
    assert high == [(80, "high", True), (79, "high", True), (78, "high", False), (77, "high", False)]
    both, _ = bench.step_plan([63, 64, 47], 49, 78)
    assert both == [(63, "low", False), (64, "high", False), (47, "low", True)]


def test_step_plan_reads_64_bits_after_each_settle():
    bench = load_bench()
    _, sweep = bench.step_plan([48, 49, 50, 51, 52], 49, 78)
    sequence = sweep.sequence
    print(len(sequence.bits), "bits, spans", sweep.spans)
    assert [last - first for _, first, last in sweep.spans] == [64] * 5
    assert sweep.spans[0] == (5, 56, 120)
    assert sweep.spans[4] == (45, 376, 440)
    assert len(sequence.bits) == 448
    assert (sequence.prbs_start, sequence.prbs_length) == (32, 8)
    for (step_word, first, _), (_, _, last_before) in zip(sweep.spans[1:], sweep.spans):
        assert step_word * stimulus.WORD_BITS == last_before
        assert first - step_word * stimulus.WORD_BITS == 16


def test_step_plan_needs_codes_and_a_window():
    bench = load_bench()
    with pytest.raises(ValueError, match="no code"):
        bench.step_plan([], 49, 78)
    with pytest.raises(ValueError, match="empty"):
        bench.step_plan([50], 78, 49)


def test_bench_reads_the_steps_under_their_own_names():
    bench = load_bench()
    runs, _ = bench.step_plan([48, 49], 49, 78)
    wave, sweep = sweep_wave([-300, -150])
    names = bench.FigureNames()
    names.add("window_edge_errors_code49")
    found, reference = bench.sweep_results(wave, sweep, runs, step_times(sweep), 3e-9, VDD, names,
                                           "window_edge_step_errors")
    print("steps", found)
    assert reference == 0
    assert found[1] == (49, False, 0) and found[0][:2] == (48, True) and found[0][2] > 0
    assert {"window_edge_step_errors_code48", "window_edge_step_errors_code49"} <= names.seen


def test_bench_sweep_fails_when_one_slicer_has_not_settled():
    bench = load_bench()
    runs = [(46, "low", True), (50, "low", False)]
    wave, sweep = sweep_wave([-300, -150])
    moved, _ = sweep_wave([-300, -150], drift=(0, -40))
    for name in ("v(clko)", "v(qo)"):
        wave[name] = moved[name]
    with pytest.raises(CompareError, match="code 46: the slicer clocks have not settled"):
        bench.sweep_results(wave, sweep, runs, step_times(sweep), 3e-9, VDD, bench.FigureNames())


@pytest.mark.parametrize("moves, misses", [
    ({46: -300, 50: -150, 92: 300, 88: 150}, 0),
    ({46: -200, 50: -150, 92: 300, 88: 150}, 1),
    ({46: -300, 50: -150, 92: 300, 88: 280}, 1),
    ({46: -300, 50: -280, 92: 200, 88: 150}, 2),
    ({46: -150, 50: -300, 92: 150, 88: 300}, 4),
])
def test_bench_counts_edge_sweeps_against_the_model(moves, misses):
    bench = load_bench()
    names = bench.FigureNames()
    results = []
    for runs in bench.edge_sweeps(lanecompare.edge_codes(48, 90)).values():
        wave, sweep = sweep_wave([moves[code] for code, _, _ in runs])
        found, reference = bench.sweep_results(wave, sweep, runs, step_times(sweep), 3e-9, VDD, names)
        assert reference == 0
        results += found
    counted = lanecompare.window_edge_misses(results)
    print("moves", moves, "results", results, "misses", counted)
    assert counted == misses
    assert names.seen == {f"window_edge_errors_code{code}" for code in moves}


def test_bench_takes_the_marker_before_the_first_step():
    bench = load_bench()
    runs = [(46, "low", True), (50, "low", False)]
    wave, sweep = sweep_wave([-150, -150], marker_at=60)
    found, reference = bench.sweep_results(wave, sweep, runs, step_times(sweep), 3e-9, VDD, bench.FigureNames())
    expected = int(np.count_nonzero(stimulus.MARKER != sweep.sequence.bits[60:76]))
    print("a marker read at code 46 over bits 60 to 75:", found, f"{expected} of them differ from the bits sent")
    assert reference == 0
    assert found == [(46, True, expected), (50, False, 0)]


def test_sample_spread_needs_read_bits():
    wave, sweep = sweep_wave([-150])
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    phases = lanecompare.read_phases(lanecompare.decisions_before(decisions, step_times(sweep)[0]),
                                     sweep.sequence, 4e-9)
    last = len(sweep.sequence.bits)
    with pytest.raises(CompareError, match="reads 0 of bits"):
        lanecompare.sample_spread(decisions, phases, 4e-9, last + 10, last + 20)
    with pytest.raises(CompareError, match="reads 1 of bits"):
        lanecompare.sample_spread(decisions, phases, 4e-9, 40, 42)


def test_bench_sweep_that_has_not_settled_fails():
    bench = load_bench()
    runs = [(46, "low", True), (50, "low", False)]
    wave, sweep = sweep_wave([-300, -150], drift=(1, 40))
    with pytest.raises(CompareError, match="code 50: the slicer clocks have not settled"):
        bench.sweep_results(wave, sweep, runs, step_times(sweep), 3e-9, VDD, bench.FigureNames())


def test_bench_sweep_with_a_nan_trace_or_a_wrong_count_fails():
    bench = load_bench()
    runs = [(46, "low", True), (50, "low", False)]
    wave, sweep = sweep_wave([-300, -150])
    with pytest.raises(CompareError, match="2 codes, 2 spans and 1 steps"):
        bench.sweep_results(wave, sweep, runs, step_times(sweep)[:1], 3e-9, VDD, bench.FigureNames())
    wave["v(rxn)"] = np.where(wave["time"] > 20e-9, np.nan, wave["v(rxn)"])
    with pytest.raises(CompareError, match="not finite"):
        bench.sweep_results(wave, sweep, runs, step_times(sweep), 3e-9, VDD, bench.FigureNames())


def stand_in_deck(*directives):
    return "\n".join(["stand-in deck"] + [f"* fake {line}" for line in directives] + [".end"]) + "\n"


def test_bench_runs_every_deck_and_then_raises_a_failure(fake_ngspice):
    from rawhide import spice
    bench = load_bench()
    runs = [("lane", fake_ngspice / "lane", stand_in_deck("burn 300000", "say lane done")),
            ("code46", fake_ngspice / "code46", stand_in_deck("exit 1")),
            ("code50", fake_ngspice / "code50", stand_in_deck("say code50 done"))]
    timings = bench.run_decks([runs[0], runs[2]], 2)
    print("timings", timings)
    assert set(timings) == {"lane", "code50"}
    assert all(cpu >= 0 and wall > 0 for cpu, wall in timings.values())

    # A failed run is raised once the runs beside it have finished
    for folder in ("lane", "code50"):
        (fake_ngspice / folder / "lane.log").unlink()
    with pytest.raises(spice.SpiceError, match="exited 1"):
        bench.run_decks(runs, 1)
    for folder in ("lane", "code50"):
        assert "done" in (fake_ngspice / folder / "lane.log").read_text()


# Input checks of the comparison, at their bounds

def test_trace_needs_two_points_in_one_dimension():
    assert np.array_equal(lanecompare.finite_trace("x", [1.0, 2.0]), [1.0, 2.0])
    with pytest.raises(CompareError, match="trace x holds 1 points, at least two"):
        lanecompare.finite_trace("x", [1.0])
    with pytest.raises(CompareError, match="trace x holds 4 points"):
        lanecompare.finite_trace("x", [[1.0, 2.0], [3.0, 4.0]])


def test_arrival_needs_a_trace_on_the_time_axis():
    sequence = stimulus.lane_sequence()
    time, volts = trapezoid(sequence.bits, 2e-9)
    with pytest.raises(CompareError, match=f"rx_diff has {volts.size - 1} points for {time.size} time points"):
        lanecompare.rx_arrival(time, volts[:-1], sequence, 0.0)


def test_swing_from_runs_after_a_leading_run_of_three():
    bits = np.array([1, 1, 1] + [0] * 4 + [1] * 4 + [0, 1] * 3)
    time, volts = trapezoid(bits, 1e-9)
    volts = np.where(volts > 0, 0.7 * volts, volts)
    assert lanecompare.settled_swing(time, volts, bits, 1e-9) == pytest.approx(1.7 * LEVEL, rel=1e-6)


@pytest.mark.parametrize("level", [0, 1])
def test_swing_refuses_runs_of_one_level_in_either_order(level):
    bits = np.array([1 - level, level, level, level, level, 1 - level, level, level, level, level, 1 - level, 1 - level])
    time, volts = trapezoid(bits, 1e-9)
    with pytest.raises(CompareError, match=f"all {level}s, both levels are needed"):
        lanecompare.settled_swing(time, volts, bits, 1e-9)


def test_swing_refuses_equal_levels():
    bits = np.array([0] * 5 + [1] * 5 + [0, 1] * 4)
    time, _ = trapezoid(bits, 1e-9)
    with pytest.raises(CompareError, match="0.0 mV below"):
        lanecompare.settled_swing(time, np.full(time.size, 0.05), bits, 1e-9)


def test_rms_refuses_a_trace_off_its_time_axis():
    bits, model_time, model, lane_time, lane = pair()
    first, last = stretch(bits)
    with pytest.raises(CompareError, match="model waveform has"):
        lanecompare.wave_rms_pct(model_time, model[:-1], lane_time, lane, bits, first, last, ARRIVAL)
    with pytest.raises(CompareError, match="lane waveform has"):
        lanecompare.wave_rms_pct(model_time, model, lane_time[:-1], lane, bits, first, last, ARRIVAL)


def test_rms_refuses_time_running_back_and_keeps_a_repeated_point():
    bits, model_time, model, lane_time, lane = pair()
    first, last = stretch(bits)
    clean = lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL)
    back = lane_time.copy()
    back[[500, 501]] = back[[501, 500]]
    with pytest.raises(CompareError, match="lane time runs backwards"):
        lanecompare.wave_rms_pct(model_time, model, back, lane, bits, first, last, ARRIVAL)
    back = model_time.copy()
    back[[500, 501]] = back[[501, 500]]
    with pytest.raises(CompareError, match="model time runs backwards"):
        lanecompare.wave_rms_pct(back, model, lane_time, lane, bits, first, last, ARRIVAL)

    # A repeated time point, as ngspice writes at a breakpoint
    repeated = np.insert(lane_time, 1000, lane_time[1000])
    again = lanecompare.wave_rms_pct(model_time, model, repeated, np.insert(lane, 1000, lane[1000]), bits, first,
                                     last, ARRIVAL)
    assert again == pytest.approx(clean, rel=1e-12)


def test_rms_bits_must_lie_in_the_bits_sent():
    bits, model_time, model, lane_time, lane = pair()
    count = len(bits)
    lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, 0, 40, ARRIVAL)
    lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, count - 120, count, ARRIVAL)
    for first, last in ((-1, 40), (40, 40), (41, 40), (count - 120, count + 1)):
        with pytest.raises(CompareError, match=f"bits {first} to {last} do not lie in the {count} bits sent"):
            lanecompare.wave_rms_pct(model_time, model, lane_time, lane, bits, first, last, ARRIVAL)


@pytest.mark.parametrize("which", ["model", "lane"])
def test_rms_needs_waveforms_over_every_compared_point(which):
    bits, model_time, model, lane_time, lane = pair()
    first, last = stretch(bits)
    count = int(round((last - first) * UI / lanecompare.GRID))
    grid = first * UI + lanecompare.GRID * np.arange(count)
    offset = 0.0 if which == "model" else ARRIVAL
    source_time, source = (model_time, model) if which == "model" else (lane_time, lane)

    def cut(begin, end):
        """The waveform on the grid's own points from BEGIN to END, shifted to its time axis."""
        points = first * UI + lanecompare.GRID * np.arange(begin, end)
        shifted = points + offset if which == "lane" else points
        volts = np.interp(shifted, source_time, source)
        if which == "model":
            return (shifted, volts, lane_time, lane)
        return (model_time, model, shifted, volts)

    assert np.array_equal(first * UI + lanecompare.GRID * np.arange(0, count), grid)
    lanecompare.wave_rms_pct(*cut(0, count), bits, first, last, ARRIVAL)
    message = "the model waveform covers" if which == "model" else "the lane waveform does not cover"
    for begin, end in ((1, count), (0, count - 1)):
        with pytest.raises(CompareError, match=message):
            lanecompare.wave_rms_pct(*cut(begin, end), bits, first, last, ARRIVAL)


def test_window_of_one_code_has_its_edge_runs():
    assert lanecompare.edge_codes(50, 50) == [(48, "low", True), (52, "low", False), (52, "high", True),
                                              (48, "high", False)]


def slicer_clocks(time):
    """Nine 500 ps clock pulses a chain, from 1.0 ns (even) and 1.5 ns (odd), with both outputs high."""
    wave = {"time": time}
    for chain, first in (("e", 1.0e-9), ("o", 1.5e-9)):
        rises = first + 1e-9 * np.arange(9)
        ramp = np.zeros(time.size)
        for rise in rises:
            ramp += np.clip((time - rise) / 60e-12 + 0.5, 0, 1) - np.clip((time - rise - 0.5e-9) / 60e-12 + 0.5, 0, 1)
        wave[f"v(clk{chain})"] = VDD * ramp
        wave[f"v(q{chain})"] = np.full(time.size, VDD)
    return wave


def test_slicer_edges_at_half_the_supply_and_inside_the_data():
    time = np.arange(0, 10e-9, 1e-12)
    wave = slicer_clocks(time)
    decisions = lanecompare.slicer_decisions(time, wave, VDD)

    # The last odd edge at 9.5 ns leaves 0.5 ns of data, more than the read delay, and the last even
    # one at 9.0 ns too; an edge whose read would fall after the data is left out
    assert decisions["e"][0] == pytest.approx(1.0e-9 + 1e-9 * np.arange(9), abs=1e-16)
    assert decisions["o"][0] == pytest.approx(1.5e-9 + 1e-9 * np.arange(9), abs=1e-16)
    short = {name: values[time < 9.5e-9 + lanemeasure_read_delay() - 10e-12] for name, values in wave.items()}
    kept = lanecompare.slicer_decisions(short["time"], short, VDD)
    assert kept["o"][0].size == 8 and kept["e"][0].size == 9
    longer = {name: values[time < 9.5e-9 + lanemeasure_read_delay() + 10e-12] for name, values in wave.items()}
    assert lanecompare.slicer_decisions(longer["time"], longer, VDD)["o"][0].size == 9


def lanemeasure_read_delay():
    return lanemeasure.SLICER_READ_DELAY


@pytest.mark.parametrize("spread, fails", [(110 * PS, False), (140 * PS, True)])
def test_phases_refuse_edges_spread_over_a_quarter_ui(spread, fails):
    sequence = stimulus.lane_sequence()
    arrival = 3e-9
    wave = slicer_run(sequence.bits, arrival, steps=[(arrival + 100 * UI, spread)])
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    if fails:
        with pytest.raises(CompareError, match=f"edges spread by {spread / PS:.1f} ps"):
            lanecompare.read_phases(decisions, sequence, arrival)
    else:
        phases = lanecompare.read_phases(decisions, sequence, arrival)
        assert phases["e"][1] == 0 and phases["o"][1] == 1


@pytest.mark.parametrize("move, fails", [(430 * PS, False), (-430 * PS, False), (460 * PS, True), (-460 * PS, True)])
def test_edge_run_refuses_a_move_past_nine_tenths_of_a_ui(move, fails):
    if fails:
        with pytest.raises(CompareError, match="more than the reading can follow"):
            edge_errors(move)
    else:
        _, settled, moves = edge_errors(move)
        assert settled == 40 and moves["e"] == pytest.approx(move, abs=1 * PS)


def test_edge_run_refuses_a_bit_read_twice():
    sequence, first, last = one_code()
    arrival = 4e-9
    wave = slicer_run(sequence.bits, arrival)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    times, levels = decisions["e"]
    read = int(np.searchsorted(times, arrival + (first + 4) * UI))
    doubled = {"e": (np.sort(np.append(times, times[read] + 1e-12)), np.insert(levels, read, levels[read])),
               "o": decisions["o"]}
    with pytest.raises(CompareError, match="is read twice"):
        lanecompare.window_errors(doubled, reference_phases(), sequence, arrival, first, last)


def test_decisions_before_a_time_leave_an_edge_at_that_time_out():
    sequence, _, _ = one_code()
    wave = slicer_run(sequence.bits, 4e-9)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    stop = float(decisions["e"][0][5])
    early = lanecompare.decisions_before(decisions, stop)
    assert early["e"][0].size == 5


def test_bench_reference_counts_the_prbs_before_the_first_step():
    # One reference bit of the PRBS read wrong at the trained code, after the marker and the burst
    bench = load_bench()
    runs = [(46, "low", True), (50, "low", False)]
    sweep = stimulus.sweep_sequence(2)
    sequence = sweep.sequence
    received = sequence.bits.copy()
    wrong = sequence.prbs_start + 5
    received[wrong] ^= 1
    arrival = 4e-9
    steps = sorted((arrival + step_word * stimulus.WORD_BITS * UI, move * PS)
                   for (step_word, _, _), move in zip(sweep.spans, (-300, -150)))
    wave = slicer_run(received, arrival, steps=steps)
    pads = np.interp(wave["time"], *trapezoid(sequence.bits, arrival, step=5 * PS))
    wave["v(rxp)"] = 0.6 + pads / 2
    wave["v(rxn)"] = 0.6 - pads / 2
    assert wrong < sequence.prbs_start + sequence.prbs_length <= sweep.spans[0][1]
    _, reference = bench.sweep_results(wave, sweep, runs, step_times(sweep), 3e-9, VDD, bench.FigureNames())
    assert reference == 1


def test_slicer_edge_read_between_the_last_two_points_is_kept():
    time = np.append(np.arange(0, 9.9495e-9, 1e-12), 9.9505e-9)
    wave = slicer_clocks(time)
    assert time[-2] < 9.5e-9 + lanemeasure_read_delay() < time[-1]
    assert lanecompare.slicer_decisions(time, wave, VDD)["o"][0].size == 9


def test_phases_take_the_marker_first_bit_into_the_spread():
    sequence = stimulus.lane_sequence()
    arrival = 3e-9
    wave = slicer_run(sequence.bits, arrival)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    times, levels = decisions["e"]
    first = int(np.argmin(np.abs(times - (arrival + sequence.marker_start * UI + PHASE))))
    moved = times.copy()
    moved[first] += 130 * PS
    with pytest.raises(CompareError, match="edges spread by 130.0 ps"):
        lanecompare.read_phases({"e": (moved, levels), "o": decisions["o"]}, sequence, arrival)


def test_phases_from_eight_reads_of_each_slicer():
    # Both slicers read only the marker, eight bits each
    sequence = stimulus.lane_sequence()
    arrival = 3e-9
    wave = slicer_run(sequence.bits, arrival)
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    end = arrival + (sequence.marker_start + 16) * UI + PHASE
    short = {chain: (times[times < end], levels[times < end]) for chain, (times, levels) in decisions.items()}
    phases = lanecompare.read_phases(short, sequence, arrival)
    assert phases["e"][0] == pytest.approx(PHASE, abs=0.5 * PS)


def test_sample_spread_over_two_reads_of_each_slicer():
    wave, sweep = sweep_wave([-150])
    decisions = lanecompare.slicer_decisions(wave["time"], wave, VDD)
    phases = lanecompare.read_phases(lanecompare.decisions_before(decisions, step_times(sweep)[0]),
                                     sweep.sequence, 4e-9)
    spreads = lanecompare.sample_spread(decisions, phases, 4e-9, 40, 44)
    assert spreads == {"e": pytest.approx(0.0, abs=0.5 * PS), "o": pytest.approx(0.0, abs=0.5 * PS)}
