"""Lane measurement tests"""

import numpy as np
import pytest

from rawhide import measure
from rawhide.spice import SpiceError

UI = 500e-12
PS = 1e-12
MV = 1e-3
STEP = 1e-12


def nrz(levels, edges=None, rise=40e-12, ui=UI):
    """Trapezoidal NRZ on a 1 ps grid, one level a bit, edge k centred at edges[k - 1]."""
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    if edges is None:
        edges = ui * np.arange(1, count)
    knot_times = [0.0]
    knot_values = [levels[0]]
    for k in range(1, count):
        if levels[k] != levels[k - 1]:
            knot_times += [edges[k - 1] - rise / 2, edges[k - 1] + rise / 2]
            knot_values += [levels[k - 1], levels[k]]
    knot_times.append(count * ui)
    knot_values.append(levels[-1])
    t = np.arange(int(round(count * ui / STEP)) + 1) * STEP
    return t, np.interp(t, knot_times, knot_values)


def jittered_edges(bits, offset, pattern_ps=(0, 30, -30, 10, -20, 20, -10), ui=UI):
    """Edge times with a fixed jitter pattern applied over the transitions in turn."""
    edges = ui * np.arange(1, len(bits)) + offset
    transitions = np.flatnonzero(np.diff(bits))
    for n, k in enumerate(transitions):
        edges[k] += pattern_ps[n % len(pattern_ps)] * PS
    return edges


def prbs_eye(offset, swing=0.15, pattern_ps=(0, 30, -30, 10, -20, 20, -10)):
    bits = measure.prbs7(130)
    edges = jittered_edges(bits, offset, pattern_ps)
    return nrz(np.where(bits == 1, swing, -swing), edges)



# PRBS7

def test_prbs7_first_bits():
    bits = measure.prbs7(28)
    print("first bits", "".join(map(str, bits)))
    assert "".join(map(str, bits)) == "0000001000001100001010001111"


def test_prbs7_single_bit():
    assert measure.prbs7(1).tolist() == [0]
    assert measure.prbs7(1, seed=0x40).tolist() == [1]


def test_prbs7_period_and_balance():
    bits = measure.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert np.count_nonzero(bits[:127]) == 64
    assert np.count_nonzero(bits[:127] == 0) == 63

    # Check every non-zero 7-bit word appears once a period
    cyclic = np.concatenate((bits[:127], bits[:6]))
    words = {tuple(cyclic[k:k + 7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_prbs7_seed_sets_phase():
    reference = measure.prbs7(254)
    other = measure.prbs7(127, seed=0x01)
    assert not np.array_equal(other, reference[:127])
    shifts = [s for s in range(127) if np.array_equal(reference[s:s + 127], other)]
    assert len(shifts) == 1


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        measure.prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [0, -5, 2.5])
def test_prbs7_bad_count(count):
    with pytest.raises(ValueError, match="count"):
        measure.prbs7(count)


# Uniform grid

def test_uniform_linear_with_repeated_breakpoint():
    t = np.array([0.0, 0.3, 1.0, 1.0, 2.2, 4.0]) * 1e-12 * 100
    v = 2.0 * t / 1e-9 + 0.1
    grid, values = measure.uniform(t, v, 1e-12)
    print("grid points", grid.size)
    assert grid.size == 401
    assert grid[0] == 0.0
    assert grid[-1] == pytest.approx(400e-12, abs=1e-18)
    assert np.allclose(np.diff(grid), 1e-12, rtol=0, atol=1e-21)
    assert np.allclose(values, 2.0 * grid / 1e-9 + 0.1, rtol=0, atol=1e-12)

    coarse, _ = measure.uniform(t, v, 2e-12)
    assert coarse.size == 201


def test_uniform_keeps_value_after_breakpoint():
    t = np.array([0.0, 1.0, 1.0, 2.0]) * 1e-9
    v = np.array([0.0, 0.0, 1.0, 1.0])
    grid, values = measure.uniform(t, v, 0.5e-9)
    assert np.allclose(values, [0.0, 0.5, 1.0, 1.0, 1.0])


def test_uniform_from_a_late_start():
    print("grid: data from 0.2 to 0.9 ns, where 0.7 ns over 0.1 ns rounds below 7")
    t = np.array([0.2e-9, 0.5e-9, 0.9e-9])
    v = np.array([1.0, 4.0, 0.0])
    grid, values = measure.uniform(t, v, 0.1e-9)
    assert grid.size == 8
    assert np.allclose(grid, 0.2e-9 + 0.1e-9 * np.arange(8), rtol=0, atol=1e-21)
    assert np.allclose(values, [1.0, 2.0, 3.0, 4.0, 3.0, 2.0, 1.0, 0.0], rtol=0, atol=1e-9)


@pytest.mark.parametrize("t, v, step, error, message", [
    ([], [], 1e-12, SpiceError, "empty"),
    ([0.0, 1e-9], [0.0], 1e-12, SpiceError, "points for"),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], 1e-12, SpiceError, "decreases after index 1"),
    ([0.0, 1e-9, 3e-9, 2e-9], [0.0, 1.0, 2.0, 3.0], 1e-12, SpiceError, "decreases after index 2"),
    ([0.0, np.nan, 2e-9], [0.0, 1.0, 2.0], 1e-12, SpiceError, "non-finite"),
    ([0.0, 1e-9, 2e-9], [0.0, np.inf, 2.0], 1e-12, SpiceError, "non-finite"),
    ([0.0, 1e-9, 2e-9], ["0.0", "one", "2.0"], 1e-12, SpiceError, "not a trace"),
    ([0.0, 1e-9, 2e-9], [[0.0, 1.0, 2.0]], 1e-12, SpiceError, "one-dimensional"),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], 0.0, ValueError, "positive"),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], 5e-9, ValueError, "shorter"),
    ([1e-9, 1e-9], [0.0, 1.0], 1e-12, SpiceError, "two distinct"),
])
def test_uniform_bad_input(t, v, step, error, message):
    with pytest.raises(error, match=message):
        measure.uniform(t, v, step)


# Crossings

def test_crossings_of_a_sine():
    t = np.arange(3001) * STEP
    v = np.sin(2 * np.pi * 1e9 * t)
    times, directions = measure.crossings(t, v, start=0.1e-9, stop=2.9e-9)
    print("crossings", times / PS)
    assert np.allclose(times, [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9], rtol=0, atol=0.01 * PS)
    assert directions.tolist() == [-1, 1, -1, 1, -1]


def test_crossings_of_a_level():
    t = np.arange(1001) * STEP
    v = np.sin(2 * np.pi * 1e9 * t)
    times, directions = measure.crossings(t, v, level=0.5, start=0.0, stop=1e-9)
    assert np.allclose(times, [1e-9 / 12, 5e-9 / 12], rtol=0, atol=0.05 * PS)
    assert directions.tolist() == [1, -1]


def test_crossings_window_is_half_open():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([-1.0, 1.0, -1.0, 1.0, -1.0])
    times, _ = measure.crossings(t, v, start=0.5e-9, stop=2.5e-9)
    assert np.allclose(times, [0.5e-9, 1.5e-9])
    times, _ = measure.crossings(t, v, start=0.6e-9, stop=3.5e-9)
    assert np.allclose(times, [1.5e-9, 2.5e-9])


def test_crossings_on_exact_samples():
    t = np.arange(7) * 1e-9
    times, directions = measure.crossings(t, [-1.0, 0.0, 0.0, 1.0, 0.0, 1.0, -1.0])
    assert np.allclose(times, [1.5e-9, 5.5e-9])
    assert directions.tolist() == [1, -1]

    # Touching the level without passing it is no crossing
    times, _ = measure.crossings(t, [-1.0, 0.0, -1.0, -2.0, 0.0, -1.0, -1.0])
    assert times.size == 0


def test_crossings_of_two_points():
    times, directions = measure.crossings([0.0, 1e-9], [-1.0, 3.0])
    assert times.tolist() == pytest.approx([0.25e-9], abs=1e-21)
    assert directions.tolist() == [1]
    times, directions = measure.crossings([0.0, 1e-9, 2e-9], [1.0, 0.0, -1.0])
    assert times.tolist() == pytest.approx([1e-9], abs=1e-21)
    assert directions.tolist() == [-1]


def test_crossings_window_outside_data():
    t = np.arange(10) * 1e-9
    with pytest.raises(ValueError, match="outside"):
        measure.crossings(t, np.sin(t * 1e9), start=-1e-9)
    with pytest.raises(ValueError, match="not before"):
        measure.crossings(t, np.sin(t * 1e9), start=5e-9, stop=5e-9)


# Eye

JUDGED = slice(2, 126)


def judge(t, v, offset, bits=None, error=0.0, **options):
    """Eye of v against PRBS bits 2 to 125, whose first edge sits at offset."""
    bits = measure.prbs7(130) if bits is None else bits
    arrival = offset + 2 * UI + error
    return measure.eye(t, v, bits[JUDGED], arrival, UI, **options)


def show(result):
    print(f"eye {result['width_s'] / PS:.2f} ps, {result['height_v'] / MV:.2f} mV "
          f"({result['zero_v'] / MV:.1f} to {result['one_v'] / MV:.1f} mV), "
          f"centre {result['centre_s'] / PS:.2f} ps")


def weak_bits(weak):
    """PRBS levels of 150 mV with the given bits set to other levels."""
    bits = measure.prbs7(130)
    levels = np.where(bits == 1, 0.15, -0.15)
    for index, level in weak.items():
        levels[index] = level
    return bits, levels


def isolated(bits, value, near):
    """Index of a bit of the given value between two bits of the other value."""
    candidates = [k for k in range(3, 124)
                  if bits[k] == value and bits[k - 1] != value and bits[k + 1] != value]
    return min(candidates, key=lambda k: abs(k - near))


def test_eye_of_jittered_prbs():
    t, v = prbs_eye(offset=100 * PS)
    result = judge(t, v, 100 * PS)
    show(result)
    assert result["width_s"] == pytest.approx(UI - 60 * PS, abs=0.05 * PS)
    assert result["height_v"] == pytest.approx(300 * MV, abs=0.5 * MV)
    assert result["one_v"] == pytest.approx(150 * MV, abs=0.5 * MV)
    assert result["zero_v"] == pytest.approx(-150 * MV, abs=0.5 * MV)
    assert result["centre_s"] == pytest.approx(1350 * PS, abs=0.05 * PS)


def test_eye_of_ideal_prbs_is_one_ui():
    t, v = prbs_eye(offset=0.0, pattern_ps=(0,))
    result = judge(t, v, 0.0)
    show(result)
    assert result["width_s"] == pytest.approx(UI, abs=0.5 * PS)
    assert result["centre_s"] == pytest.approx(1250 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("pattern, width, centre", [
    ((0, 0, 30, 0, -10), 460 * PS, 1360 * PS),
    ((0, 0, -30, 0, 10), 460 * PS, 1340 * PS),
    ((0, 0, 40), 460 * PS, 1370 * PS),
    ((0, 0, -40), 460 * PS, 1330 * PS),
])
def test_eye_width_from_latest_and_earliest_edges(pattern, width, centre):
    t, v = prbs_eye(offset=100 * PS, pattern_ps=pattern)
    result = judge(t, v, 100 * PS, error=37.3 * PS)
    show(result)
    assert result["width_s"] == pytest.approx(width, abs=0.05 * PS)
    assert result["centre_s"] == pytest.approx(centre, abs=0.05 * PS)
    assert result["height_v"] == pytest.approx(300 * MV, abs=0.5 * MV)


@pytest.mark.parametrize("error", [-241.3 * PS, -99.7 * PS, 100.2 * PS, 237.9 * PS])
def test_eye_does_not_depend_on_arrival_error(error):
    t, v = prbs_eye(offset=100 * PS)
    result = judge(t, v, 100 * PS, error=error)
    show(result)
    assert result["width_s"] == pytest.approx(UI - 60 * PS, abs=0.05 * PS)
    assert result["height_v"] == pytest.approx(300 * MV, abs=0.5 * MV)
    assert result["centre_s"] == pytest.approx(1350 * PS, abs=0.05 * PS)


def test_eye_of_unequal_levels():
    bits = measure.prbs7(130)
    t, v = nrz(np.where(bits == 1, 0.2, -0.1))
    result = judge(t, v, 0.0, bits)
    show(result)

    # Each zero crossing sits a third of the way into its 40 ps edge
    assert result["width_s"] == pytest.approx(UI - 40 * PS / 3, abs=0.05 * PS)
    assert result["height_v"] == pytest.approx(300 * MV, abs=0.5 * MV)
    assert result["one_v"] == pytest.approx(200 * MV, abs=0.5 * MV)
    assert result["zero_v"] == pytest.approx(-100 * MV, abs=0.5 * MV)
    assert result["centre_s"] == pytest.approx(1250 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("weak_high_bit, weak_low_bit", [(20, 60), (60, 20)])
@pytest.mark.parametrize("high, low", [(0.11, -0.13), (0.13, -0.11)])
def test_eye_height_takes_the_worst_bits(weak_high_bit, weak_low_bit, high, low):
    bits = measure.prbs7(130)
    ones = np.flatnonzero(bits == 1)
    zeros = np.flatnonzero(bits == 0)
    _, levels = weak_bits({ones[np.argmin(abs(ones - weak_high_bit))]: high,
                           zeros[np.argmin(abs(zeros - weak_low_bit))]: low})
    t, v = nrz(levels, UI * np.arange(1, bits.size) + 100 * PS)
    result = judge(t, v, 100 * PS, bits)
    show(result)
    assert result["height_v"] == pytest.approx(240 * MV, abs=0.5 * MV)
    assert result["one_v"] == pytest.approx(min(high, 0.15), abs=0.5 * MV)
    assert result["zero_v"] == pytest.approx(low, abs=0.5 * MV)


@pytest.mark.parametrize("one_level, zero_level, height", [
    (-0.07, 0.07, -140 * MV),
    (-0.05, 0.07, -120 * MV),
    (-0.07, 0.05, -120 * MV),
    (0.0, -0.15, 0.0),
    (0.15, 0.0, 0.0),
])
def test_eye_with_wrong_sign_bits_is_closed(one_level, zero_level, height):
    bits = measure.prbs7(130)
    one = isolated(bits, 1, 40)
    zero = isolated(bits, 0, 90)
    _, levels = weak_bits({one: one_level, zero: zero_level})
    t, v = nrz(levels)
    result = judge(t, v, 0.0, bits)
    show(result)
    assert result["width_s"] == 0.0
    assert result["height_v"] == pytest.approx(height, abs=0.5 * MV)


@pytest.mark.parametrize("under_pulse, height", [
    ((1, 0, 0, 1), -300 * MV),
    ((1, 1, 1, 0), -150 * MV),
])
def test_eye_of_a_pad_stuck_low_with_one_pulse(under_pulse, height):
    bits = measure.prbs7(130)
    first = next(k for k in range(10, 120) if tuple(bits[k:k + 4]) == under_pulse)
    levels = np.full(bits.size, -0.15)
    levels[first:first + 4] = 0.15
    t, v = nrz(levels)
    result = judge(t, v, 0.0, bits)
    show(result)

    # A sent zero at the end of the pulse crosses 0 V at the bit edge, which halves the closure
    assert result["width_s"] == 0.0
    assert result["height_v"] == pytest.approx(height, abs=0.5 * MV)


def test_eye_of_swapped_polarity_is_closed():
    t, v = prbs_eye(offset=100 * PS)
    result = judge(t, -v, 100 * PS)
    show(result)
    assert result["width_s"] == 0.0
    assert result["height_v"] == pytest.approx(-300 * MV, abs=0.5 * MV)


def test_eye_two_uis_off_is_closed():
    t, v = prbs_eye(offset=100 * PS)
    result = judge(t, v, 100 * PS, error=2 * UI)
    show(result)
    assert result["width_s"] == 0.0
    assert result["height_v"] < -250 * MV


@pytest.mark.parametrize("error", [-UI, UI])
def test_eye_one_ui_off_is_refused(error):
    t, v = prbs_eye(offset=100 * PS)
    with pytest.raises(ValueError, match="arrival time is off"):
        judge(t, v, 100 * PS, error=error)


@pytest.mark.parametrize("glitch_start, centre", [(150 * PS, 1375 * PS), (250 * PS, 1125 * PS)])
def test_eye_keeps_the_widest_opening(glitch_start, centre):
    bits = measure.prbs7(130)
    t, v = nrz(np.where(bits == 1, 0.15, -0.15))

    # Pull one isolated one below 0 V for 100 ps inside the bit
    one = isolated(bits, 1, 64)
    glitch = (t > one * UI + glitch_start) & (t < one * UI + glitch_start + 100 * PS)
    v[glitch] = -0.05
    result = judge(t, v, 0.0, bits)
    show(result)
    assert result["width_s"] == pytest.approx(250 * PS, abs=1 * PS)
    assert result["centre_s"] == pytest.approx(centre, abs=1 * PS)


def test_closed_eye_centre_where_it_is_least_closed():
    print("eye: jittered edges and one isolated one below 0 V, least low 300 ps into its bit")
    bits = measure.prbs7(130)
    t, v = nrz(np.where(bits == 1, 0.15, -0.15), jittered_edges(bits, 0.0))
    one = isolated(bits, 1, 70)
    inside = (t >= one * UI) & (t < (one + 1) * UI)
    v[inside] = -0.05 - 0.1 * np.abs(t[inside] - one * UI - 300 * PS) / (250 * PS)
    result = judge(t, v, 0.0, bits)
    show(result)
    assert result["width_s"] == 0.0
    assert result["centre_s"] == pytest.approx(2 * UI + 300 * PS, abs=1 * PS)
    assert result["height_v"] == pytest.approx(-50 * MV, abs=0.5 * MV)
    assert result["one_v"] == pytest.approx(-50 * MV, abs=0.5 * MV)
    assert result["zero_v"] == pytest.approx(-150 * MV, abs=0.5 * MV)


def test_eye_finds_a_weak_bit_after_the_first_256():
    bits = measure.prbs7(400)
    levels = np.where(bits == 1, 0.15, -0.15)
    one = next(k for k in range(300, 390) if bits[k] == 1)
    levels[one] = 0.04
    t, v = nrz(levels)
    result = measure.eye(t, v, bits[2:396], 2 * UI, UI)
    show(result)
    assert result["one_v"] == pytest.approx(40 * MV, abs=0.5 * MV)
    assert result["height_v"] == pytest.approx(190 * MV, abs=0.5 * MV)


def test_eye_step_limit():
    t, v = prbs_eye(offset=100 * PS)
    bits = measure.prbs7(130)[JUDGED]
    fine = measure.eye(t, v, bits, 1100 * PS, UI, step=UI / 60)
    assert fine["width_s"] == pytest.approx(measure.eye(t, v, bits, 1100 * PS, UI)["width_s"], abs=UI / 60)
    with pytest.raises(ValueError, match="coarser than a fiftieth"):
        measure.eye(t, v, bits, 1100 * PS, UI, step=UI / 40)


def test_eye_needs_data_for_every_bit():
    t, v = prbs_eye(offset=100 * PS)
    bits = measure.prbs7(130)
    with pytest.raises(ValueError, match="outside the data"):
        measure.eye(t, v, bits[2:130], 1100 * PS, UI)
    with pytest.raises(ValueError, match="outside the data"):
        measure.eye(t, v, bits[:12], 100 * PS, UI)
    assert measure.eye(t, v, bits[2:128], 1100 * PS, UI)["width_s"] > 400 * PS


@pytest.mark.parametrize("short, refused", [(0.0, False), (0.25 * PS, True)])
def test_eye_needs_data_to_the_end_of_the_scan(short, refused):
    print(f"eye: data end {short / PS} ps before the last bit's scan ends")
    bits = measure.prbs7(40)
    t, v = nrz(np.where(bits == 1, 0.15, -0.15))

    # The scan of bit k reaches 1.5 UI past its start
    end = 2 * UI + (len(bits[2:30]) - 1) * UI + 1.5 * UI - short
    keep = t < end
    t, v = np.append(t[keep], end), np.append(v[keep], np.interp(end, t, v))
    if refused:
        with pytest.raises(ValueError, match="outside the data"):
            measure.eye(t, v, bits[2:30], 2 * UI, UI)
    else:
        assert measure.eye(t, v, bits[2:30], 2 * UI, UI)["width_s"] > 400 * PS


@pytest.mark.parametrize("bits, message", [
    ([1, 0, 1, 1, 0, 0, 1], "at least 8"),
    ([1] * 20, "both values"),
    ([1, 0, 2, 1, 0, 0, 1, 0], "0 and 1"),
    ([], "empty"),
    ([[1, 0, 1, 1, 0, 0, 1, 0]], "one-dimensional"),
])
def test_eye_rejects_bad_bits(bits, message):
    t, v = prbs_eye(offset=100 * PS)
    with pytest.raises(ValueError, match=message):
        measure.eye(t, v, bits, 1100 * PS, UI)


def test_eye_rejects_garbled_waveform():
    t, v = prbs_eye(offset=100 * PS)
    bits = measure.prbs7(130)[JUDGED]
    with pytest.raises(SpiceError, match="points for"):
        measure.eye(t, v[:-1], bits, 1100 * PS, UI)
    with pytest.raises(ValueError, match="ui"):
        measure.eye(t, v, bits, 1100 * PS, 0.0)
    with pytest.raises(ValueError, match="arrival is not finite"):
        measure.eye(t, v, bits, np.nan, UI)
    with pytest.raises(ValueError, match="arrival is not finite"):
        measure.eye(t, v, bits, np.inf, UI)
    with pytest.raises(ValueError, match="arrival must be a number, got 'late'"):
        measure.eye(t, v, bits, "late", UI)
    with pytest.raises(ValueError, match="step"):
        measure.eye(t, v, bits, 1100 * PS, UI, step=20 * PS)
    v[5000] = np.nan
    with pytest.raises(SpiceError, match="non-finite"):
        measure.eye(t, v, bits, 1100 * PS, UI)


# Settled levels, VOD and common mode

RUN_BITS = [1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0]


def run_levels(run_values, short_value):
    """Per-bit levels of RUN_BITS with one value for each long run and one for short runs."""
    levels = np.full(len(RUN_BITS), short_value, dtype=float)
    for value, (first, last) in zip(run_values, [(0, 3), (4, 8), (11, 14), (15, 18)]):
        levels[first:last + 1] = value
    return levels


def test_settled_levels_sample_the_right_instant():
    t = np.arange(20001) * STEP
    v = t / 1e-9
    t0 = 0.3e-9
    values = measure.settled_levels(t, v, RUN_BITS, t0, UI)
    print("settled", values)
    expected = (t0 + (np.array([3, 8, 14, 18]) + 0.8) * UI) / 1e-9
    assert np.allclose(values, expected, rtol=0, atol=1e-9)

    values = measure.settled_levels(t, v, RUN_BITS, t0, UI, min_run=2, at=0.5)
    expected = (t0 + (np.array([3, 8, 14, 18]) + 0.5) * UI) / 1e-9
    assert np.allclose(values, expected, rtol=0, atol=1e-9)

    values = measure.settled_levels(t, v, [0, 0, 1, 0, 1, 1, 1], t0, UI, min_run=2)
    assert np.allclose(values, (t0 + (np.array([1, 6]) + 0.8) * UI) / 1e-9, rtol=0, atol=1e-9)


def test_settled_levels_of_every_bit():
    t = np.arange(20001) * STEP
    values = measure.settled_levels(t, t / 1e-9, [0, 1, 1, 0], 0.0, UI, min_run=1, at=0.5)
    assert np.allclose(values, [0.25, 1.25, 1.75], rtol=0, atol=1e-9)


def test_settled_levels_in_the_last_interval():
    print("settled: the last run is sampled at 9400.5 ps, data end at 9401 ps")
    t = np.arange(9402) * STEP
    values = measure.settled_levels(t, t / 1e-9, RUN_BITS, 0.5e-12, UI)
    assert values[-1] == pytest.approx(9.4005, abs=1e-9)


def test_settled_levels_run_outside_data():
    t = np.arange(5001) * STEP
    with pytest.raises(ValueError, match="outside"):
        measure.settled_levels(t, t / 1e-9, RUN_BITS, 0.0, UI)
    t = np.arange(9001) * STEP
    with pytest.raises(ValueError, match="run ending at bit 18 is sampled"):
        measure.settled_levels(t, t / 1e-9, RUN_BITS, 0.0, UI)
    with pytest.raises(ValueError, match="outside"):
        measure.settled_levels(t, t / 1e-9, RUN_BITS[:4], -3e-9, UI)


def test_settled_levels_bad_input():
    t = np.arange(20001) * STEP
    with pytest.raises(ValueError, match="no run"):
        measure.settled_levels(t, t, [0, 1, 0, 1, 1, 0, 0, 1], 0.0, UI)
    with pytest.raises(ValueError, match="0 and 1"):
        measure.settled_levels(t, t, [0, 2, 2, 2, 2], 0.0, UI)
    with pytest.raises(ValueError, match="empty"):
        measure.settled_levels(t, t, [], 0.0, UI)
    with pytest.raises(ValueError, match="at must"):
        measure.settled_levels(t, t, RUN_BITS, 0.0, UI, at=1.5)


@pytest.mark.parametrize("runs", [
    [0.16, -0.15, 0.14, -0.155],
    [0.14, -0.155, 0.16, -0.15],
    [0.15, -0.14, 0.155, -0.16],
    [0.155, -0.16, 0.15, -0.14],
])
def test_vod_smallest_and_largest(runs):
    levels = run_levels(runs, 0.0)
    levels[[9, 10, 19, 20]] = [0.05, -0.05, 0.05, -0.05]
    t, v = nrz(levels)
    smallest, largest = measure.vod(t, v, RUN_BITS, 0.0, UI)
    print("vod", smallest / MV, largest / MV, "mV")
    assert smallest == pytest.approx(140 * MV, abs=0.1 * MV)
    assert largest == pytest.approx(160 * MV, abs=0.1 * MV)


def test_vod_rejects_swapped_polarity_and_misaligned_bits():
    levels = run_levels([0.15, -0.15, 0.15, -0.15], 0.0)
    levels[[9, 10, 19, 20]] = [0.15, -0.15, 0.15, -0.15]
    t, v = nrz(levels)
    with pytest.raises(ValueError, match="4 settled levels have the wrong sign, the first is .* for a run of 1s"):
        measure.vod(t, -v, RUN_BITS, 0.0, UI)
    with pytest.raises(ValueError, match="wrong sign"):
        measure.vod(t, v, RUN_BITS, UI, UI)


@pytest.mark.parametrize("runs, vref, expected", [
    ([0.62, 0.565, 0.61, 0.59], 0.6, 0.035),
    ([0.59, 0.61, 0.565, 0.62], 0.6, 0.035),
    ([0.635, 0.58, 0.61, 0.59], 0.6, 0.035),
    ([0.59, 0.61, 0.58, 0.635], 0.6, 0.035),
    ([0.62, 0.565, 0.61, 0.59], 0.55, 0.07),
])
def test_vcm_error_largest_distance(runs, vref, expected):
    t, v = nrz(run_levels(runs, 0.7))
    error = measure.vcm_error(t, v, RUN_BITS, 0.0, UI, vref=vref)
    print("vcm error", error / MV, "mV")
    assert error == pytest.approx(expected, abs=0.1 * MV)


def test_vcm_error_default_reference():
    t, v = nrz(run_levels([0.62, 0.59, 0.61, 0.6], 0.6))
    assert measure.vcm_error(t, v, RUN_BITS, 0.0, UI) == pytest.approx(0.02, abs=0.1 * MV)


# Duty cycle

def square(high, low, periods=10, rise=40e-12):
    """1010 wave starting low, with the given high and low widths."""
    edges = []
    time = low
    for _ in range(periods):
        edges += [time, time + high]
        time += high + low
    levels = np.tile([-0.15, 0.15], periods + 1)[:len(edges) + 1]
    knot_times = [0.0]
    knot_values = [levels[0]]
    for k, edge in enumerate(edges):
        knot_times += [edge - rise / 2, edge + rise / 2]
        knot_values += [levels[k], levels[k + 1]]
    knot_times.append(time)
    knot_values.append(levels[len(edges)])
    t = np.arange(int(round(time / STEP)) + 1) * STEP
    return t, np.interp(t, knot_times, knot_values)


@pytest.mark.parametrize("high, low, sign", [(520 * PS, 480 * PS, 1), (480 * PS, 520 * PS, -1)])
def test_dcd_of_square_wave(high, low, sign):
    t, v = square(high, low)
    signed = measure.dcd_signed(t, v, 1.3e-9, 8.7e-9)
    print("dcd", signed / PS, "ps")
    assert signed == pytest.approx(sign * 40 * PS, abs=0.5 * PS)
    assert measure.dcd(t, v, 1.3e-9, 8.7e-9) == pytest.approx(40 * PS, abs=0.5 * PS)


def test_dcd_ignores_partial_intervals():
    t, v = square(700 * PS, 300 * PS)
    assert measure.dcd_signed(t, v, 0.35e-9, 3.25e-9) == pytest.approx(400 * PS, abs=0.5 * PS)


def test_dcd_needs_whole_intervals():
    t, v = square(520 * PS, 480 * PS)
    with pytest.raises(ValueError, match="crossings"):
        measure.dcd(t, v, 0.4e-9, 1.2e-9)
    with pytest.raises(SpiceError, match="non-finite"):
        measure.dcd(t, np.where(t > 2e-9, np.nan, v), 0.0, 5e-9)


# Energy

def supply_powers():
    t = np.linspace(0.0, 10e-9, 1001)
    return t, {"txdrv": np.full(t.size, 2e-3), "rx": 1e-3 * t / 1e-9}


def test_energy_breakdown_and_per_bit():
    t, powers = supply_powers()
    start, stop = 2.00053e-9, 8.00021e-9
    parts = measure.energy_breakdown(t, powers, start, stop)
    print("energy", {name: value / 1e-12 for name, value in parts.items()}, "pJ")
    assert parts["txdrv"] == pytest.approx(2e-3 * (stop - start), rel=1e-9, abs=0)
    assert parts["rx"] == pytest.approx(1e-3 * (stop ** 2 - start ** 2) / 2 / 1e-9, rel=1e-9, abs=0)
    per_bit = measure.energy(t, powers, start, stop, 12)
    assert per_bit == pytest.approx(sum(parts.values()) / 12, rel=1e-12, abs=0)
    assert per_bit == pytest.approx(3.5e-12, rel=1e-3, abs=0)


def test_energy_follows_the_trace_inside_the_window():
    print("energy: a 4 mW triangle from 3 to 7 ns inside a window of 2 to 8 ns")
    t = np.linspace(0.0, 10e-9, 101)
    power = np.interp(t, [0.0, 3e-9, 5e-9, 7e-9, 10e-9], [0.0, 0.0, 4e-3, 0.0, 0.0])
    parts = measure.energy_breakdown(t, {"pulse": power}, 2e-9, 8e-9)
    assert parts["pulse"] == pytest.approx(8e-12, rel=1e-9)
    parts = measure.energy_breakdown(t, {"pulse": power}, 4e-9, 5e-9)
    assert parts["pulse"] == pytest.approx(3e-12, rel=1e-9)


def test_energy_bad_input():
    t, powers = supply_powers()
    with pytest.raises(ValueError, match="non-empty"):
        measure.energy(t, {}, 2e-9, 8e-9, 12)
    with pytest.raises(SpiceError, match="points for"):
        measure.energy(t, {"rx": powers["rx"][:-1]}, 2e-9, 8e-9, 12)
    with pytest.raises(SpiceError, match="non-finite"):
        measure.energy(t, {"rx": np.where(t > 5e-9, np.nan, 1e-3)}, 2e-9, 8e-9, 12)
    with pytest.raises(ValueError, match="bits"):
        measure.energy(t, powers, 2e-9, 8e-9, 0)
    with pytest.raises(ValueError, match="outside"):
        measure.energy(t, powers, 2e-9, 11e-9, 12)
    with pytest.raises(ValueError, match="sign"):
        measure.energy(t, {name: -p for name, p in powers.items()}, 2e-9, 8e-9, 12)


# Received bit streams

def test_words_to_bits_d0_first():
    words = np.zeros((2, 8), dtype=int)
    words[0, 0] = 1
    words[1, 7] = 1
    words[1, 1] = 1
    bits = measure.words_to_bits(words)
    assert bits.tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1]


def test_words_to_bits_bad_input():
    with pytest.raises(ValueError, match="shape"):
        measure.words_to_bits(np.zeros((3, 7)))
    with pytest.raises(ValueError, match="shape"):
        measure.words_to_bits(np.zeros(8))
    with pytest.raises(ValueError, match="empty"):
        measure.words_to_bits(np.zeros((0, 8)))
    with pytest.raises(ValueError, match="0 and 1"):
        measure.words_to_bits(np.full((1, 8), 3))


def test_swap_pairs():
    bits = [1, 0, 0, 0, 1, 1, 0, 1]
    assert measure.swap_pairs(bits).tolist() == [0, 1, 0, 0, 1, 1, 1, 0]
    assert measure.swap_pairs(measure.swap_pairs(bits)).tolist() == bits
    assert measure.swap_pairs([1, 0, 0, 0, 1, 1]).tolist() == [0, 1, 0, 0, 1, 1]
    with pytest.raises(ValueError, match="odd"):
        measure.swap_pairs([1, 0, 1])


def test_find_marker():
    stream = np.concatenate(([1, 1, 0], measure.prbs7(127)))
    marker = measure.prbs7(60)[40:52]
    assert measure.find_marker(stream, marker) == 43
    assert measure.find_marker(stream, stream[:10]) == 0


def test_find_marker_absent_or_ambiguous():
    with pytest.raises(ValueError, match="not found"):
        measure.find_marker(measure.prbs7(127), np.zeros(7, dtype=int))
    with pytest.raises(ValueError, match="2 times"):
        measure.find_marker(measure.prbs7(254), measure.prbs7(60)[40:52])
    with pytest.raises(ValueError, match="longer"):
        measure.find_marker([1, 0], [1, 0, 1])
    with pytest.raises(ValueError, match="empty"):
        measure.find_marker([1, 0, 1], [])


def test_compare_counts_errors():
    tx = measure.prbs7(127)
    rx = np.concatenate(([0] * 9, tx, [1] * 4))
    rx[[9, 50, 135]] ^= 1
    errors, compared = measure.compare(rx, tx, 9)
    print("errors", errors, "of", compared)
    assert (errors, compared) == (3, 127)
    errors, _ = measure.compare(rx, tx, 10)
    assert errors > 20


def test_compare_short_stream():
    tx = measure.prbs7(127)
    with pytest.raises(ValueError, match="rx_bits has 125 bits, 127 are needed"):
        measure.compare(tx[:130 - 5], tx, 0)
    with pytest.raises(ValueError, match="rx_bits has 130 bits, 131 are needed"):
        measure.compare(np.concatenate((tx, tx[:3])), tx, 4)
    with pytest.raises(ValueError, match="start"):
        measure.compare(tx, tx, -1)
