# Sampling instants and clock path delays

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import datapath  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.2
STEP = 1 * PS
FIRST_EDGE = 3.5 * NS
PAD_DELAY = 30 * PS

# Flips chosen unequal so that a swapped slicer or edge direction shows
FLIPS = {("e", "rise"): 12 * PS, ("o", "fall"): -21 * PS, ("o", "rise"): 37 * PS, ("e", "fall"): 4 * PS}


def ramp_wave(time, edges, levels, ramp=20 * PS):
    """Piecewise-linear wave that moves to levels[k + 1] over RAMP centred on edges[k]."""
    points_t = [time[0]]
    points_v = [levels[0]]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        points_t += [edge - ramp / 2, edge + ramp / 2]
        points_v += [before, after]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def clock_wave(time, first, count=8):
    rises = first + NS * np.arange(count)
    edges = np.sort(np.concatenate([rises, rises + 0.5 * NS]))
    levels = [0.0] + [VDD if k % 2 == 0 else 0.0 for k in range(len(edges))]
    return ramp_wave(time, edges, levels, ramp=40 * PS), rises


class FakeLane:
    """Stands in for the ngspice run: slicers that take a step seen FLIP or more before their edge."""

    def __init__(self, flips=FLIPS, crossings_extra=0, clock_shift=0.0):
        self.flips = flips
        self.crossings_extra = crossings_extra
        self.clock_shift = clock_shift
        self.runs = 0

    def __call__(self, corner, workdir, edge_times, stop, code, netlist_text):
        self.runs += 1
        time = np.arange(0.0, stop + STEP / 2, STEP)
        shift = self.clock_shift * (self.runs > 1)
        clke, rises_e = clock_wave(time, FIRST_EDGE + shift)
        clko, rises_o = clock_wave(time, FIRST_EDGE + 0.5 * NS + shift)
        crossings = np.asarray(edge_times, dtype=float) + PAD_DELAY
        if self.crossings_extra and len(crossings):
            crossings = np.append(crossings, crossings[-1] + 0.2 * NS)
        levels = [-0.15 if k % 2 == 0 else 0.15 for k in range(len(crossings) + 1)]
        pad = ramp_wave(time, crossings, levels)

        # Decide each clock edge from the step nearest before its flip
        wave = {"time": time, "v(clke)": clke, "v(clko)": clko, "v(rxp)": 0.6 + pad / 2, "v(rxn)": 0.6 - pad / 2}
        for name, rises in (("e", rises_e), ("o", rises_o)):
            decided = []
            for rise in rises:
                nearest = np.argmin(np.abs(crossings - rise)) if len(crossings) else None
                if nearest is None or abs(crossings[nearest] - rise) > 0.3 * NS:
                    flip = 0.0
                else:
                    flip = self.flips[(name, "rise" if nearest % 2 == 0 else "fall")]
                decided.append(1 if np.interp(rise - flip, time, pad) > 0 else 0)
            level = ramp_wave(time, rises + 60 * PS, [0] + decided, ramp=10 * PS)
            wave[f"v(q{name})"] = VDD * level
            wave[f"v(q{name}_b)"] = VDD * (1 - level)
        return wave, 1.0


class Corner:
    vdd = VDD


@pytest.fixture
def fake(monkeypatch):
    lane = FakeLane()
    monkeypatch.setattr(datapath, "_run", lane)
    return lane


# Sampling instants

def test_instants_of_every_slicer_and_edge(fake, tmp_path):
    print("instants: four unequal flips found by one bisection")
    result, rise, cpu = datapath.sampling_instants(Corner(), tmp_path, 50, steps=10, log=lambda text: None)
    for test, flip in FLIPS.items():
        assert result[test] == pytest.approx(flip, abs=0.5 * PS), test
        assert result[test] >= flip - 0.05 * PS
    assert cpu == fake.runs == 11
    assert rise["e"] == pytest.approx(24 * PS, abs=1 * PS)


def test_instants_swapped_flips(monkeypatch, tmp_path):
    print("instants: the same flips given to the other slicer and edge")
    swapped = {("e", "rise"): FLIPS[("o", "fall")], ("o", "fall"): FLIPS[("e", "rise")],
               ("o", "rise"): FLIPS[("e", "fall")], ("e", "fall"): FLIPS[("o", "rise")]}
    monkeypatch.setattr(datapath, "_run", FakeLane(flips=swapped))
    result, _, _ = datapath.sampling_instants(Corner(), tmp_path, 50, steps=10, log=lambda text: None)
    for test, flip in swapped.items():
        assert result[test] == pytest.approx(flip, abs=0.5 * PS), test


@pytest.mark.parametrize("flip", [datapath.EARLY + 20 * PS, datapath.LATE - 20 * PS])
def test_flip_outside_the_span_fails(monkeypatch, tmp_path, flip):
    print(f"instants: flip of {flip / PS:.0f} ps lies outside the search span")
    flips = dict(FLIPS)
    flips[("o", "rise")] = flip - PAD_DELAY
    monkeypatch.setattr(datapath, "_run", FakeLane(flips=flips))
    with pytest.raises(datapath.SamplingError):
        datapath.sampling_instants(Corner(), tmp_path, 50, steps=8, log=lambda text: None)


def test_extra_pad_crossing_fails(monkeypatch, tmp_path):
    print("instants: a glitch adds a fifth pad crossing")
    monkeypatch.setattr(datapath, "_run", FakeLane(crossings_extra=1))
    with pytest.raises(datapath.SamplingError, match="pad crossings"):
        datapath.sampling_instants(Corner(), tmp_path, 50, steps=4, log=lambda text: None)


def test_clock_moving_with_the_data_fails(monkeypatch, tmp_path):
    print("instants: clock edges differ between runs by more than the allowed move")
    monkeypatch.setattr(datapath, "_run", FakeLane(clock_shift=15 * PS))
    with pytest.raises(datapath.SamplingError, match="moved with the data by 15.0 ps"):
        datapath.sampling_instants(Corner(), tmp_path, 50, steps=4, log=lambda text: None)


@pytest.mark.parametrize("shift", [6 * PS, -6 * PS])
def test_instants_from_the_runs_own_clock_edges(monkeypatch, tmp_path, shift):
    print(f"instants: clock edges move by {shift / PS:.0f} ps once the test edges are placed")
    monkeypatch.setattr(datapath, "_run", FakeLane(clock_shift=shift))
    result, _, _ = datapath.sampling_instants(Corner(), tmp_path, 50, steps=10, log=lambda text: None)
    for test, flip in FLIPS.items():
        assert result[test] == pytest.approx(flip, abs=0.5 * PS), test


def test_stopped_clock_fails():
    print("clock edges: a flat clock")
    time = np.arange(0.0, 8 * NS, 10 * PS)
    wave = {"v(clke)": np.zeros_like(time), "v(clko)": np.zeros_like(time)}
    with pytest.raises(datapath.SamplingError):
        datapath.clock_edges(time, wave, VDD)


def test_clock_edges_in_order():
    print("clock edges: even, odd, odd, even")
    time = np.arange(0.0, 9 * NS, STEP)
    clke, rises_e = clock_wave(time, 3.2 * NS)
    clko, rises_o = clock_wave(time, 3.7 * NS)
    edges = datapath.clock_edges(time, {"v(clke)": clke, "v(clko)": clko}, VDD)
    assert edges == pytest.approx([3.2 * NS, 3.7 * NS, 4.7 * NS, 5.2 * NS], abs=0.1 * PS)


def test_open_decision_reads_unknown():
    print("decisions: a latch still open at the read")
    time = np.arange(0.0, 4 * NS, 10 * PS)
    half = np.full_like(time, VDD / 2)
    high = np.full_like(time, VDD)
    low = np.zeros_like(time)
    wave = {"v(qe)": high, "v(qe_b)": low, "v(qo)": half, "v(qo_b)": half}
    values = datapath.decisions(time, wave, VDD, [1 * NS, 1.5 * NS, 2.5 * NS, 3 * NS])
    assert values == [1, -1, -1, 1]
    assert datapath.seen(datapath.TESTS, values) == [True, False, False, False]


def test_source_points_alternate():
    print("source: steps alternate from low")
    points = datapath.source_points([1 * NS, 2 * NS], 0.45, 0.75, edge=50 * PS)
    assert points == [(0.0, 0.45), (1 * NS, 0.45), (1 * NS + 50 * PS, 0.75), (2 * NS, 0.75),
                      (2 * NS + 50 * PS, 0.45)]
    with pytest.raises(datapath.SamplingError):
        datapath.source_points([2 * NS, 1 * NS], 0.45, 0.75)


def test_pad_crossings_must_alternate():
    print("pad crossings: a falling crossing first")
    time = np.arange(0.0, 3 * NS, STEP)
    pad = ramp_wave(time, [1 * NS, 2 * NS], [0.1, -0.1, 0.1])
    with pytest.raises(datapath.SamplingError, match="alternate"):
        datapath.pad_crossings(time, pad, 2)
    pad = ramp_wave(time, [1 * NS, 2 * NS], [-0.1, 0.1, -0.1])
    assert datapath.pad_crossings(time, pad, 2) == pytest.approx([1 * NS, 2 * NS], abs=0.1 * PS)


# Clock path delays

def clock_path_edges(delays, window, start, count, offset=0.3 * NS):
    """Pad edges every period from before START, output edges delayed by each window's code."""
    pad = np.arange(start - 3 * NS + offset, start + count * window, NS)
    code = np.clip(((pad - start) // window).astype(int), 0, count - 1)
    out = pad + delays[code]
    return pad, out


def test_folded_delays_known_answer():
    print("folded delays: five codes, delays above one period")
    delays = np.array([1.40, 1.418, 1.436, 1.451, 1.470]) * NS
    window = datapath.fine_window(delays)
    pad, out = clock_path_edges(delays, window, 10 * NS, len(delays))
    estimates = delays + np.array([30, -40, 20, 60, -70]) * PS
    measured = datapath.folded_delays(pad, out, 10 * NS, window, estimates)
    assert measured == pytest.approx(delays, abs=0.01 * PS)


def test_folded_delays_far_estimate_gives_another_period():
    print("folded delays: an estimate 700 ps off picks the wrong period")
    delays = np.full(3, 1.2 * NS)
    window = datapath.fine_window(delays)
    pad, out = clock_path_edges(delays, window, 10 * NS, 3)
    measured = datapath.folded_delays(pad, out, 10 * NS, window, delays + 0.7 * NS)
    assert measured == pytest.approx(delays + NS, abs=0.01 * PS)


def test_folded_delays_garbled_input():
    print("folded delays: missing edges and an uneven clock")
    delays = np.full(3, 1.2 * NS)
    window = datapath.fine_window(delays)
    pad, out = clock_path_edges(delays, window, 10 * NS, 3)
    with pytest.raises(datapath.SamplingError):
        datapath.folded_delays(pad[:1], out, 10 * NS, window, delays)
    with pytest.raises(datapath.SamplingError, match="period"):
        datapath.folded_delays(np.delete(pad, 6), out, 10 * NS, window, delays)
    inside = out[(out - delays[0] >= 10 * NS + window + datapath.PATH_SETTLE) & (out < 10 * NS + 2 * window)]
    with pytest.raises(datapath.SamplingError, match="window 1"):
        datapath.folded_delays(pad, np.setdiff1d(out, inside), 10 * NS, window, delays)


def test_folded_delays_spread_fails():
    print("folded delays: two codes inside one window")
    delays = np.full(2, 1.2 * NS)
    window = datapath.fine_window(delays)
    pad, out = clock_path_edges(delays, window, 10 * NS, 2)
    out[-2] += 0.3 * NS
    with pytest.raises(datapath.SamplingError, match="spread"):
        datapath.folded_delays(pad, out, 10 * NS, window, delays)


def test_fine_window_holds_the_longest_delay():
    print("fine window: settling, longest delay and 1.2 periods, in half nanoseconds")
    assert datapath.fine_window([1.1 * NS, 1.45 * NS]) == pytest.approx(3.0 * NS)
    assert datapath.fine_window([1.1 * NS, 1.55 * NS]) == pytest.approx(3.5 * NS)
    assert datapath.fine_window([2.3 * NS, 0.1 * NS]) == pytest.approx(4.0 * NS)


def test_clock_rise_time_known_answer():
    print("rise time: 40 ps ramps give 24 ps from 20 to 80 %")
    time = np.arange(0.0, 8 * NS, STEP)
    clke, _ = clock_wave(time, 3.5 * NS)
    assert datapath.clock_rise_time(time, clke, VDD) == pytest.approx(24 * PS, abs=0.5 * PS)

    # Start inside a rising edge, past its 20 % point
    assert datapath.clock_rise_time(time, clke, VDD, start=3.5 * NS) == pytest.approx(24 * PS, abs=0.5 * PS)
    with pytest.raises(datapath.SamplingError):
        datapath.clock_rise_time(time, np.zeros_like(time), VDD)
