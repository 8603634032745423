"""Clock path measurement tests"""

import numpy as np
import pytest

from rawhide import clockpath
from rawhide.clockpath import ClockPathError

PS = 1e-12
PERIOD = 1e-9
WINDOW = 4e-9
START = 2e-9
CODES = 8
RAMP = 60e-12
STEP = 1e-12


def square(edges, first_level, stop, low=0.0, high=1.2):
    """Trapezoid on a 1 ps grid that toggles at each edge time, starting at FIRST_LEVEL."""
    times = [0.0]
    values = [first_level]
    level = first_level
    for edge in edges:
        other = high if level == low else low
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, other]
        level = other
    times.append(stop)
    values.append(level)
    t = np.arange(int(round(stop / STEP)) + 1) * STEP
    return t, np.interp(t, times, values)


def known_delays():
    """Delay of each code: 1.7 ns plus 11 ps a code, with a short step at the 3 to 4 carry."""
    delays = 1.7e-9 + 11 * PS * np.arange(CODES)
    delays[4:] -= 4 * PS
    return delays


def line_edges(delays, offset=0.0):
    """Pad edges every period from START, and output edges each delayed by its code's delay."""
    pad = START + offset + PERIOD * np.arange(CODES * int(WINDOW / PERIOD))
    code = ((pad - START) // WINDOW).astype(int)
    return pad, pad + delays[code]


def test_crossings_interpolate_and_keep_direction():
    print("crossings: one rise at 1 ns, one fall at 1.5 ns")
    t, wave = square([1.0e-9, 1.5e-9], 0.0, 3e-9)
    rises = clockpath.crossings(t, wave, 0.6, rising=True)
    falls = clockpath.crossings(t, wave, 0.6, rising=False)
    assert rises == pytest.approx([1.0e-9], abs=0.1 * PS)
    assert falls == pytest.approx([1.5e-9], abs=0.1 * PS)


def test_known_delay_per_code_from_waveforms():
    print("waveforms: 8 codes of 4 ns, delays over one period")
    delays = known_delays()
    pad, out = line_edges(delays)
    stop = out[-1] + 2e-9
    pad_edges = np.sort(np.concatenate([pad, pad + PERIOD / 2]))
    out_edges = np.sort(np.concatenate([out, out + PERIOD / 2]))
    t, pad_wave = square(pad_edges, -0.15, stop, low=-0.15, high=0.15)
    t, out_wave = square(out_edges, 0.0, stop)
    pad_rise = clockpath.crossings(t, pad_wave, 0.0, rising=True)
    out_rise = clockpath.crossings(t, out_wave, 0.6, rising=True)
    measured = clockpath.code_delays(pad_rise, out_rise, START, WINDOW, codes=CODES)
    assert measured == pytest.approx(delays, abs=0.5 * PS)


def test_swapped_edge_gives_half_period_error():
    print("swapped edge: falling output paired with rising pad")
    delays = known_delays()
    pad, out = line_edges(delays)
    stop = out[-1] + 2e-9
    out_edges = np.sort(np.concatenate([out, out + PERIOD / 2]))
    t, out_wave = square(out_edges, 0.0, stop)
    right = clockpath.crossings(t, out_wave, 0.6, rising=True)
    wrong = clockpath.crossings(t, out_wave, 0.6, rising=False)
    good = clockpath.code_delays(pad, right, START, WINDOW, codes=CODES)
    bad = clockpath.code_delays(pad, wrong, START, WINDOW, codes=CODES)
    assert good == pytest.approx(delays, abs=0.5 * PS)
    assert bad - good == pytest.approx(np.full(CODES, PERIOD / 2), abs=0.5 * PS)


def test_missing_crossing_in_window_raises():
    print("missing crossing: one output edge dropped inside a window")
    pad, out = line_edges(known_delays())
    with pytest.raises(ClockPathError):
        clockpath.code_delays(pad, np.delete(out, 10), START, WINDOW, codes=CODES)


def test_missing_crossing_at_window_boundary_raises():
    print("missing crossing: first output edge of a window dropped")
    pad, out = line_edges(known_delays())
    first_of_code_5 = int(np.nonzero(pad >= START + 5 * WINDOW)[0][0])
    with pytest.raises(ClockPathError):
        clockpath.code_delays(pad, np.delete(out, first_of_code_5), START, WINDOW, codes=CODES)


def test_flat_output_raises():
    print("flat output: no crossing at all")
    t = np.arange(0, 40e-9, 10 * PS)
    with pytest.raises(ClockPathError):
        out = clockpath.crossings(t, np.zeros_like(t), 0.6, rising=True)
        clockpath.code_delays(START + PERIOD * np.arange(30), out, START, WINDOW, codes=CODES)


def test_garbled_waveform_raises():
    print("garbled input: time axis and waveform differ in length")
    with pytest.raises(ClockPathError):
        clockpath.crossings(np.arange(10.0), np.arange(9.0), 0.5, rising=True)
    with pytest.raises(ClockPathError):
        clockpath.summarize([1.0, 2.0], [1.0, np.nan])


def test_summary_picks_worst_in_both_orders():
    print("summary: largest step, smaller range and residual in both orders")
    first = np.array([100.0, 110.0, 150.0, 160.0]) * PS
    second = np.array([103.0, 120.0, 130.0, 140.0]) * PS
    for even, odd in ((first, second), (second, first)):
        figures = clockpath.summarize(even, odd)
        assert figures["step_ps"] == pytest.approx(40.0)
        assert figures["range_ps"] == pytest.approx(37.0)
        assert figures["residual_ps"] == pytest.approx(20.0)
        assert figures["delay_min_ps"] == pytest.approx(100.0)
        assert figures["delay_max_ps"] == pytest.approx(160.0)
        assert figures["step_min_ps"] == pytest.approx(10.0)


def test_falling_delay_shows_as_negative_step():
    print("summary: a code that is faster than the one below it")
    even = np.array([100.0, 110.0, 105.0, 120.0]) * PS
    figures = clockpath.summarize(even, even)
    assert figures["step_min_ps"] == pytest.approx(-5.0)
    assert figures["step_ps"] == pytest.approx(15.0)


def test_code_source_follows_a_code_list():
    codes = [0, 16, 32, 48]
    start, window, vdd = 6e-9, 5e-9, 1.2
    bit4 = clockpath.code_source(4, start, window, vdd, codes)
    bit5 = clockpath.code_source(5, start, window, vdd, codes)

    # Bit 4 rises at the second window, falls at the third and rises at the fourth
    assert [t for t, v in bit4[1:]] == pytest.approx([start + window, start + window + 50e-12,
                                                     start + 2 * window, start + 2 * window + 50e-12,
                                                     start + 3 * window, start + 3 * window + 50e-12])
    assert [v for t, v in bit4[1:]] == [0.0, vdd, vdd, 0.0, 0.0, vdd]
    assert [v for t, v in bit5[1:]] == [0.0, vdd]
    assert bit5[1][0] == pytest.approx(start + 2 * window)
