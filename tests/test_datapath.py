# Receiver edges and clock path delays

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import datapath  # noqa: E402

PS = 1e-12
NS = 1e-9
STEP = 1 * PS

# Code window of the clock path tests, longer than the settling, the delay and 1.2 periods
WINDOW = 3 * NS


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


# Receiver runs

def test_source_points_alternate():
    print("source: steps alternate from low")
    points = datapath.source_points([1 * NS, 2 * NS], 0.45, 0.75, edge=50 * PS)
    assert points == [(0.0, 0.45), (1 * NS, 0.45), (1 * NS + 50 * PS, 0.75), (2 * NS, 0.75),
                      (2 * NS + 50 * PS, 0.45)]
    with pytest.raises(datapath.SamplingError):
        datapath.source_points([2 * NS, 1 * NS], 0.45, 0.75)


def test_source_points_take_the_bench_edge():
    points = datapath.source_points([1 * NS], 0.45, 0.75)
    assert points[-1] == (pytest.approx(1.06 * NS, abs=1e-18), 0.75)


def test_pad_crossings_must_alternate():
    print("pad crossings: a falling crossing first")
    time = np.arange(0.0, 3 * NS, STEP)
    pad = ramp_wave(time, [1 * NS, 2 * NS], [0.1, -0.1, 0.1])
    with pytest.raises(datapath.SamplingError, match="alternate"):
        datapath.pad_crossings(time, pad, 2)
    pad = ramp_wave(time, [1 * NS, 2 * NS], [-0.1, 0.1, -0.1])
    assert datapath.pad_crossings(time, pad, 2) == pytest.approx([1 * NS, 2 * NS], abs=0.1 * PS)


def test_pad_crossings_four_edges_and_a_wrong_count():
    time = np.arange(0.0, 5 * NS, STEP)
    edges = [1 * NS, 2 * NS, 3 * NS, 4 * NS]
    pad = ramp_wave(time, edges, [-0.1, 0.1, -0.1, 0.1, -0.1])
    assert datapath.pad_crossings(time, pad, 4) == pytest.approx(edges, abs=0.1 * PS)
    with pytest.raises(datapath.SamplingError, match="4 pad crossings for 3 test edges"):
        datapath.pad_crossings(time, pad, 3)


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
    window = WINDOW
    pad, out = clock_path_edges(delays, window, 10 * NS, len(delays))
    estimates = delays + np.array([30, -40, 20, 60, -70]) * PS
    measured = datapath.folded_delays(pad, out, 10 * NS, window, estimates)
    assert measured == pytest.approx(delays, abs=0.01 * PS)


def test_folded_delays_far_estimate_gives_another_period():
    print("folded delays: an estimate 700 ps off picks the wrong period")
    delays = np.full(3, 1.2 * NS)
    window = WINDOW
    pad, out = clock_path_edges(delays, window, 10 * NS, 3)
    measured = datapath.folded_delays(pad, out, 10 * NS, window, delays + 0.7 * NS)
    assert measured == pytest.approx(delays + NS, abs=0.01 * PS)


def test_folded_delays_garbled_input():
    print("folded delays: missing edges and an uneven clock")
    delays = np.full(3, 1.2 * NS)
    window = WINDOW
    pad, out = clock_path_edges(delays, window, 10 * NS, 3)
    with pytest.raises(datapath.SamplingError):
        datapath.folded_delays(pad[:1], out, 10 * NS, window, delays)
    with pytest.raises(datapath.SamplingError, match="period"):
        datapath.folded_delays(np.delete(pad, 6), out, 10 * NS, window, delays)
    inside = out[(out - delays[0] >= 10 * NS + window + datapath.PATH_SETTLE) & (out < 10 * NS + 2 * window)]
    with pytest.raises(datapath.SamplingError, match="window 1"):
        datapath.folded_delays(pad, np.setdiff1d(out, inside), 10 * NS, window, delays)


def test_folded_delays_from_the_nearest_pad_edge():
    print("folded delays: pad edges 40 ps late every other period")
    delays = np.full(2, 1.25 * NS)
    pad, out = clock_path_edges(delays, WINDOW, 10 * NS, 2)
    pad = pad + np.where(np.arange(pad.size) % 2 == 1, 40 * PS, 0.0)
    out = pad + delays[0]
    measured = datapath.folded_delays(pad, out, 10 * NS, WINDOW, delays)
    assert measured == pytest.approx(delays, abs=0.01 * PS)


def test_folded_delays_leave_out_edges_launched_while_settling():
    print("folded delays: the first pad edge of window 1 comes 100 ps after it began, its output edge halfway")
    delays = np.array([1.2, 1.5]) * NS
    pad, out = clock_path_edges(delays, WINDOW, 10 * NS, 2)
    launched = np.argmax(pad >= 10 * NS + WINDOW)
    pad = pad - (pad[launched] - (10 * NS + WINDOW + 100 * PS))
    out = pad + delays[((pad - 10 * NS) // WINDOW).clip(0, 1).astype(int)]
    out[launched] = pad[launched] + 1.45 * NS
    measured = datapath.folded_delays(pad, out, 10 * NS, WINDOW, delays)
    assert measured == pytest.approx(delays, abs=0.01 * PS)


def test_folded_delays_input_checks():
    delays = np.full(3, 1.2 * NS)
    pad, out = clock_path_edges(delays, WINDOW, 10 * NS, 3)
    with pytest.raises(datapath.SamplingError, match="too few"):
        datapath.folded_delays(pad[None, :], out, 10 * NS, WINDOW, delays)
    with pytest.raises(datapath.SamplingError, match="too few"):
        datapath.folded_delays(pad, out[:, None], 10 * NS, WINDOW, delays)
    with pytest.raises(datapath.SamplingError, match="too few"):
        datapath.folded_delays(pad, out[:0], 10 * NS, WINDOW, delays)
    assert datapath.folded_delays(pad[:3], pad[:3] + 0.5 * NS, pad[0] - 0.5 * NS, 2 * NS, [0.5 * NS]) == \
        pytest.approx([0.5 * NS], abs=0.01 * PS)
    uneven = pad.copy()
    uneven[4:] += 0.15 * NS
    with pytest.raises(datapath.SamplingError, match="not one period apart"):
        datapath.folded_delays(uneven, out, 10 * NS, WINDOW, delays)
    with pytest.raises(datapath.SamplingError, match="before the first pad edge"):
        datapath.folded_delays(pad[pad > 11.6 * NS], out, 10 * NS, WINDOW, delays)


def test_folded_delays_spread_fails():
    print("folded delays: two codes inside one window")
    delays = np.full(2, 1.2 * NS)
    window = WINDOW
    pad, out = clock_path_edges(delays, window, 10 * NS, 2)
    out[-2] += 0.3 * NS
    with pytest.raises(datapath.SamplingError, match="spread"):
        datapath.folded_delays(pad, out, 10 * NS, window, delays)
