"""Clock path measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from rawhide import clockpath
from rawhide.clockpath import ClockPathError
from rawhide.spice import Corner, SpiceError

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


def test_spread_within_one_window_raises():
    print("spread: delays of one window alternate by 280 ps around their mean")
    pad, out = line_edges(known_delays())
    inside = np.nonzero(pad >= START + 3 * WINDOW + clockpath.SETTLE)[0][:2]
    out = out.copy()
    out[inside[0]] += 140 * PS
    out[inside[1]] -= 140 * PS
    with pytest.raises(ClockPathError, match="spread"):
        clockpath.code_delays(pad, out, START, WINDOW, codes=CODES)


def test_errors_name_the_code_of_the_window():
    print("code list: output lost from the fifth window of codes 96 to 103")
    codes = list(range(96, 96 + CODES))
    pad, out = line_edges(known_delays())
    lost = out[out < START + 4 * WINDOW]
    with pytest.raises(ClockPathError, match="code 100:"):
        clockpath.code_delays(pad, lost, START, WINDOW, codes=codes)
    measured = clockpath.code_delays(pad, out, START, WINDOW, codes=codes)
    assert measured == pytest.approx(known_delays(), abs=0.5 * PS)


# Clock path run with known delays, duty and slicer clock pulses
RUN_START = 6e-9
RUN_WINDOW = 7e-9
RUN_CODES = [126, 127]
VDD = 1.2


def clock_run(delay_e=(2880 * PS, 2900 * PS), delay_o=(2887 * PS, 2906 * PS),
              shrink_e=(0.0, 0.0), shrink_o=(0.0, 0.0), ckp_high=0.5 * PERIOD,
              invert_e=False, invert_o=False, lead=0.0, warmup=0.0, mixed_shrink=0.0,
              windows=None, phase=0.0, short=None, warm_ckp_high=None):
    """Waveforms of a clock path run: pads, ckp, ckn, clke and clko on a 1 ps grid.

    Each chain's output edge follows its pad edge by the delay of the code window in which the
    edge met the line's moved load, LEAD after the pad edge, and SHRINK shortens the high pulse of
    the slicer clock at that code. MIXED_SHRINK shortens more the pulses that entered within 0.3 ns
    after a code change. WINDOWS lists the code windows, PHASE moves every pad edge later, SHORT
    (begin, end, shrink) shortens the clke pulses whose pad edge lies from BEGIN to END, and
    CKP_HIGH is one high time or one for each code, with WARM_CKP_HIGH before the first window.
    """
    windows = [RUN_WINDOW] * len(delay_e) if windows is None else windows
    bounds = clockpath.window_bounds(RUN_START, windows, len(windows))
    stop = bounds[-1]
    rise = RUN_START - warmup + phase + PERIOD * np.arange(int((stop - RUN_START + warmup - phase) / PERIOD))
    fall = rise + PERIOD / 2
    code = np.clip(np.searchsorted(bounds, rise + lead, side="right") - 1, 0, len(windows) - 1)
    wave = {}
    t, pad = square(np.sort(np.concatenate([rise, fall])), -0.19, stop, low=-0.19, high=0.19)
    wave["time"] = t
    wave["v(padp)"] = 0.6 + pad / 2
    wave["v(padn)"] = 0.6 - pad / 2
    receiver = 400 * PS
    high = np.broadcast_to(np.asarray(ckp_high, dtype=float), (len(windows),))[code]
    if warm_ckp_high is not None:
        high = np.where(rise < RUN_START, warm_ckp_high, high)
    _, wave["v(ckp)"] = square(np.sort(np.concatenate([rise + receiver, rise + receiver + high])), 0.0, stop,
                               high=VDD)
    _, wave["v(ckn)"] = square(np.sort(np.concatenate([rise + receiver, rise + receiver + high])), VDD, stop,
                               high=VDD)
    delay_e = np.asarray(delay_e)[code] + np.where(rise < RUN_START, 40 * PS, 0.0)
    delay_o = np.asarray(delay_o)[code] + np.where(rise < RUN_START, 40 * PS, 0.0)
    mixed = (code > 0) & (rise + lead - bounds[code] < 0.3e-9)
    cut = np.zeros_like(rise) if short is None else np.where((rise >= short[0]) & (rise < short[1]), short[2], 0.0)
    even = np.sort(np.concatenate([rise + delay_e, fall + delay_e - np.asarray(shrink_e)[code] - cut
                                   - np.where(mixed, mixed_shrink, 0.0)]))
    odd = np.sort(np.concatenate([rise + delay_o - np.asarray(shrink_o)[code], fall + delay_o]))
    _, wave["v(clke)"] = square(even, VDD if invert_e else 0.0, stop, high=VDD)
    _, wave["v(clko)"] = square(odd, 0.0 if invert_o else VDD, stop, high=VDD)
    return wave


def test_chain_delays_time_each_chain_from_its_own_pad_edge():
    print("chains: even from the rising pad crossing, odd from the falling one")
    delay_e, delay_o = clockpath.chain_delays(clock_run(), RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)
    assert delay_e == pytest.approx([2880 * PS, 2900 * PS], abs=0.5 * PS)
    assert delay_o == pytest.approx([2887 * PS, 2906 * PS], abs=0.5 * PS)


@pytest.mark.parametrize("chain", ["even", "odd"])
def test_inverted_chain_raises(chain):
    print(f"polarity: {chain} chain output inverted")
    wave = clock_run(invert_e=chain == "even", invert_o=chain == "odd")
    with pytest.raises(ClockPathError, match="polarity|clke must be low"):
        clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)


def test_missing_vector_raises():
    print("garbled input: raw file without clko")
    wave = clock_run()
    del wave["v(clko)"]
    with pytest.raises(ClockPathError, match="clko"):
        clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)


def test_duty_cycle_of_known_wave():
    print("duty: 450 ps high in a 1 ns period, and the same wave inverted")
    edges = 1e-9 + PERIOD * np.arange(8)
    t, wave = square(np.sort(np.concatenate([edges, edges + 450 * PS])), 0.0, 10e-9, high=VDD)
    assert clockpath.duty_cycle(t, wave, VDD / 2, 1e-9, 10e-9) == pytest.approx(45.0, abs=0.05)
    assert clockpath.duty_cycle(t, VDD - wave, VDD / 2, 1e-9, 10e-9) == pytest.approx(55.0, abs=0.05)
    t, slow = square(np.sort(np.concatenate([2 * edges, 2 * edges + 450 * PS])), 0.0, 20e-9, high=VDD)
    assert clockpath.duty_cycle(t, slow, VDD / 2, 1e-9, 20e-9) == pytest.approx(22.5, abs=0.05)


def test_duty_cycle_without_a_whole_period_raises():
    print("duty: flat wave and a single edge")
    t = np.arange(0, 10e-9, PS)
    with pytest.raises(ClockPathError, match="no whole clock period"):
        clockpath.duty_cycle(t, np.zeros_like(t), VDD / 2, 0.0, 10e-9)
    t, step = square([2e-9], 0.0, 10e-9, high=VDD)
    with pytest.raises(ClockPathError, match="no whole clock period"):
        clockpath.duty_cycle(t, step, VDD / 2, 0.0, 10e-9)


def test_clock_figures_of_a_known_run():
    print("clock figures: 48 % receiver duty, slicer clocks 30 and 45 ps short at code 127")
    wave = clock_run(ckp_high=480 * PS, shrink_e=(0.0, 30 * PS), shrink_o=(0.0, 45 * PS))
    figures = clockpath.clock_figures(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)
    assert figures["ckp_duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["ckn_duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert figures["clke_high_ps_126"] == pytest.approx(500.0, abs=0.5)
    assert figures["clko_high_ps_126"] == pytest.approx(500.0, abs=0.5)
    assert figures["clke_high_ps_127"] == pytest.approx(470.0, abs=0.5)
    assert figures["clko_high_ps_127"] == pytest.approx(455.0, abs=0.5)


def test_clock_figures_take_the_shortest_pulse_in_both_orders():
    print("clock figures: one slicer clock pulse 60 ps short, first or last in the window")
    for which in (0, -1):
        wave = clock_run()
        time = wave["time"]
        clke = wave["v(clke)"]
        stop = RUN_START + 2 * RUN_WINDOW
        falls = clockpath.crossings(time, clke, VDD / 2, False)
        late = falls[(falls > RUN_START + RUN_WINDOW + clockpath.SETTLE + 2900 * PS + PERIOD / 2) & (falls < stop)]
        target = late[which]
        cut = (time > target - 60 * PS - 40 * PS) & (time < target + 40 * PS)
        clke = clke.copy()
        clke[cut] = np.interp(time[cut], [target - 100 * PS, target - 60 * PS, target - 20 * PS,
                                          target + 40 * PS], [VDD, VDD / 2, 0.0, 0.0])
        wave["v(clke)"] = clke
        figures = clockpath.clock_figures(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)
        assert figures["clke_high_ps_127"] == pytest.approx(440.0, abs=1.0)
        assert figures["clko_high_ps_127"] == pytest.approx(500.0, abs=0.5)


def test_code_windows_follow_the_highest_changed_bit():
    print("windows: by the first load that each change moves, from code 0 before the first")
    codes = [0, 1, 2, 63, 64]
    widths = clockpath.code_windows("ss", codes)
    fixed = clockpath.PERIOD + clockpath.MARGIN
    settle = clockpath.ENTRY_SETTLE
    stage = clockpath.STAGE_DELAY["ss"]
    assert widths == pytest.approx([fixed + settle[0] + 3 * stage, fixed + settle[0] + 3 * stage,
                                    fixed + settle[1] + 3 * stage, fixed + settle[5] + 17 * stage,
                                    fixed + settle[6] + 33 * stage])
    assert clockpath.code_windows("ss", [64, 8])[0] == pytest.approx(fixed + settle[6] + 33 * stage)
    assert clockpath.code_windows("ss", [7, 8])[1] == pytest.approx(fixed + settle[3] + 5 * stage)
    assert clockpath.code_windows("ss", [8, 24])[1] == pytest.approx(fixed + settle[4] + 9 * stage)
    plain = clockpath.code_windows("ss", [0, 8], entry=False)
    assert plain == pytest.approx(np.full(2, fixed + clockpath.SETTLE + clockpath.PATH_DELAY["ss"]))
    with pytest.raises(ClockPathError, match="process"):
        clockpath.code_windows("xx", codes)


def test_settle_follows_the_highest_changed_bit():
    print("settle: by the slowest select line that a change moves")
    settles = clockpath.code_settles([0, 15, 16, 17, 15, 64])
    settle = clockpath.ENTRY_SETTLE
    assert settles == pytest.approx([settle[0], settle[3], settle[4], settle[0], settle[4], settle[6]])
    assert settle[0] < settle[3] < settle[6]


def test_window_list_must_match_the_codes():
    print("garbled input: three windows for four codes")
    with pytest.raises(ClockPathError, match="3 windows for 4 codes"):
        clockpath.window_bounds(0.0, [1e-9, 1e-9, 1e-9], 4)
    assert clockpath.window_bounds(1e-9, [1e-9, 2e-9], 2) == pytest.approx([1e-9, 2e-9, 4e-9])


def entry_run(windows, delays, lead, spoil=None):
    """Edges every period through short windows, each entering the moved load LEAD after its pad edge.

    SPOIL (index, ps) adds a delay to one edge, as a mixed code would.
    """
    bounds = clockpath.window_bounds(START, windows, len(delays))
    pad = START + PERIOD * np.arange(int((bounds[-1] - START) / PERIOD) + 4)
    code = np.clip(np.searchsorted(bounds, pad + lead, side="right") - 1, 0, len(delays) - 1)
    out = pad + np.asarray(delays)[code]
    if spoil is not None:
        out[spoil[0]] += spoil[1] * PS
    entry = np.tile(pad + lead, (len(delays), 1))
    keep = out < bounds[-1]
    return pad, out[keep], entry


def test_entry_times_admit_edges_already_in_the_line():
    print("entry: 2.5 ns delays measured in 1.6 ns windows")
    delays = np.array([2500.0, 2511.0, 2519.0, 2532.0]) * PS
    windows = [4e-9, 1.6e-9, 1.6e-9, 1.6e-9]
    pad, out, entry = entry_run(windows, delays, lead=2.3e-9)
    measured = clockpath.code_delays(pad, out, START, windows, codes=4, entry_times=entry)
    assert measured == pytest.approx(delays, abs=0.1 * PS)
    with pytest.raises(ClockPathError, match="no edge"):
        clockpath.code_delays(pad, out, START, windows, codes=4)


def test_edge_entering_before_the_code_settled_is_left_out():
    print("entry: an edge that meets the moved load 100 ps after the change is 20 ps off")
    delays = np.array([2500.0, 2511.0, 2519.0]) * PS
    windows = [4e-9, 1.6e-9, 1.6e-9]
    pad = START + PERIOD * np.arange(7)
    entry = np.tile(pad + 2.3e-9, (3, 1))
    code = np.array([0, 0, 1, 1, 2, 2, 2])
    out = pad + delays[code]
    out[2] += 20 * PS
    measured = clockpath.code_delays(pad, out[:5], START, windows, codes=3, entry_times=entry)
    assert measured == pytest.approx(delays, abs=0.1 * PS)


def with_chain_nodes(wave, lead_e, lead_o):
    """Add the probed chain nodes: each falls LEAD after its chain's pad edge and rises half a period later."""
    time = wave["time"]
    stop = time[-1]
    rise = clockpath.crossings(time, wave["v(padp)"] - wave["v(padn)"], 0.0, True)
    fall = clockpath.crossings(time, wave["v(padp)"] - wave["v(padn)"], 0.0, False)
    for chain, edges, leads in (("xeven", rise, lead_e), ("xodd", fall, lead_o)):
        for node, lead in leads.items():
            _, wave[f"v(xdeskew.{chain}.n{node})"] = square(
                np.sort(np.concatenate([edges + lead, edges + lead + PERIOD / 2])), VDD, stop, high=VDD)
    return wave


def test_entry_times_pair_each_node_fall_with_its_pad_edge():
    print("entry: n0 falls 450 ps and n30 2600 ps after the pad edge of each chain")
    wave = with_chain_nodes(clock_run(), {0: 450 * PS, 30: 2600 * PS}, {0: 460 * PS, 30: 2610 * PS})
    time = wave["time"]
    pad = clockpath.crossings(time, wave["v(padp)"] - wave["v(padn)"], 0.0, True)
    pad = pad[pad > RUN_START - 0.1e-9]
    rows = clockpath.entry_times(wave, time, "clke", pad, RUN_CODES, RUN_START - 0.1e-9, VDD / 2)
    assert rows.shape == (2, len(pad))
    reached = np.isfinite(rows[1])
    assert rows[0][np.isfinite(rows[0])] - pad[np.isfinite(rows[0])] == pytest.approx(450 * PS, abs=0.5 * PS)
    assert rows[1][reached] - pad[reached] == pytest.approx(2600 * PS, abs=0.5 * PS)
    assert reached.sum() >= len(pad) - 3


def test_chain_delays_with_entry_times():
    print("entry: delays set by the window in which each edge meets the moved load")
    wave = with_chain_nodes(clock_run(lead=2600 * PS), {0: 450 * PS, 30: 2600 * PS},
                            {0: 460 * PS, 30: 2600 * PS})
    delay_e, delay_o = clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2, entry=True)
    assert delay_e == pytest.approx([2880 * PS, 2900 * PS], abs=0.1 * PS)
    assert delay_o == pytest.approx([2887 * PS, 2906 * PS], abs=0.1 * PS)


def test_entry_node_that_rises_first_raises():
    print("entry: a chain node of the wrong polarity")
    wave = with_chain_nodes(clock_run(), {0: 450 * PS, 30: 2600 * PS}, {0: 460 * PS, 30: 2610 * PS})
    wave["v(xdeskew.xeven.n30)"] = VDD - wave["v(xdeskew.xeven.n30)"]
    with pytest.raises(ClockPathError, match="after it left the line"):
        clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2, entry=True)


def test_warmup_edges_are_left_out():
    print("warm-up: the clock runs 3 ns before the first window with delays 40 ps longer")
    wave = clock_run(warmup=3e-9)
    delay_e, delay_o = clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2, warmup=3e-9)
    assert delay_e == pytest.approx([2880 * PS, 2900 * PS], abs=0.5 * PS)
    assert delay_o == pytest.approx([2887 * PS, 2906 * PS], abs=0.5 * PS)
    with pytest.raises(ClockPathError):
        clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)


def test_settle_of_each_code_applies_to_its_own_window():
    print("settle: the second code settles for 450 ps and leaves out an edge 300 ps after its change")
    delays = np.array([2500.0, 2511.0, 2519.0]) * PS
    windows = [4e-9, 1.6e-9, 1.6e-9]
    pad = START + PERIOD * np.arange(7)
    entry = np.tile(pad + 2.3e-9, (3, 1))
    code = np.array([0, 0, 1, 1, 2, 2, 2])
    out = pad + delays[code]
    out[2] += 20 * PS
    settle = [0.0, 0.45e-9, 0.0]
    measured = clockpath.code_delays(pad, out[:5], START, windows, 3, settle, entry_times=entry)
    assert measured == pytest.approx(delays, abs=0.1 * PS)


def test_slicer_clock_pulses_right_after_a_code_change_are_left_out():
    print("clock figures: pulses that entered 0.3 ns after the change are 100 ps short")
    wave = clock_run(shrink_e=(0.0, 30 * PS), mixed_shrink=100 * PS)
    figures = clockpath.clock_figures(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)
    assert figures["clke_high_ps_127"] == pytest.approx(470.0, abs=0.5)


# Clock path run that follows a true jump
# Weights of a line whose bit 5 weighs as much as bit 4, as with half the c5 units at ss_hot, so
# that the delay jumps by 558 ps from code 48 to code 64.
JUMP_CODES = [0, 1, 2, 4, 8, 15, 16, 32, 48, 64, 80, 96, 112, 127]
JUMP_WEIGHTS = np.array([12.7, 26.7, 56.2, 120.2, 256.0, 256.0, 1070.0]) * PS
JUMP_BASE = 1500 * PS
JUMP_WINDOW = 6e-9


def jump_delays():
    return np.array([JUMP_BASE + sum(JUMP_WEIGHTS[bit] for bit in range(7) if (code >> bit) & 1)
                     for code in JUMP_CODES])


def jump_edges(delays):
    pad = START + PERIOD * np.arange(len(JUMP_CODES) * int(JUMP_WINDOW / PERIOD))
    code = ((pad - START) // JUMP_WINDOW).astype(int)
    return pad, pad + delays[code]


def test_true_jump_of_558_ps_is_followed():
    print("true jump: code 48 to 64 adds 558 ps, every edge kept")
    delays = jump_delays()
    assert delays[9] - delays[8] == pytest.approx(558 * PS)
    pad, out = jump_edges(delays)
    measured = clockpath.code_delays(pad, out, START, JUMP_WINDOW, codes=JUMP_CODES)
    assert measured == pytest.approx(delays, abs=0.5 * PS)


@pytest.mark.parametrize("window, code", [(9, 64), (11, 96)])
def test_lost_edge_at_or_after_the_jump_raises(window, code):
    print(f"true jump with the first output edge of code {code} lost")
    pad, out = jump_edges(jump_delays())
    first = int(np.nonzero(pad >= START + window * JUMP_WINDOW)[0][0])
    with pytest.raises(ClockPathError, match=f"code {code}: .*an edge was lost"):
        clockpath.code_delays(pad, np.delete(out, first), START, JUMP_WINDOW, codes=JUMP_CODES)


def test_window_without_an_edge_raises():
    print("jump run with every output edge of code 80 missing")
    pad, out = jump_edges(jump_delays())
    kept = (pad < START + 10 * JUMP_WINDOW) | (pad >= START + 11 * JUMP_WINDOW)
    with pytest.raises(ClockPathError, match="code 80"):
        clockpath.code_delays(pad, out[kept], START, JUMP_WINDOW, codes=JUMP_CODES)


def test_expected_delay_from_measured_weights():
    print("expected delay: measured weights, then the median weight per unit for bit 6")
    delays = jump_delays()
    expected = clockpath.expected_delay(JUMP_CODES[:9], delays[:9], 64)
    units = [weight / (1 << bit) for bit, weight in enumerate(JUMP_WEIGHTS[:6])]
    assert expected == pytest.approx(JUMP_BASE + 64 * np.median(units))
    assert expected == pytest.approx(JUMP_BASE + 64 * 13.7 * PS)
    assert clockpath.expected_delay(JUMP_CODES[:10], delays[:10], 80) == pytest.approx(delays[10])
    assert clockpath.expected_delay([119, 120], [3000 * PS, 3025 * PS], 127) == pytest.approx(3025 * PS)


# Bounds of the measurement's input checks

def test_crossings_of_two_points():
    assert clockpath.crossings(np.array([0.0, 1e-9]), np.array([-1.0, 1.0]), 0.0, True) == pytest.approx([0.5e-9])
    with pytest.raises(ClockPathError, match="differ in length or are empty"):
        clockpath.crossings(np.array([0.0]), np.array([-1.0]), 0.0, True)


@pytest.mark.parametrize("early", [0.0, -5 * PS])
def test_output_edge_on_or_before_its_pad_edge_raises(early):
    pad = START + PERIOD * np.arange(12)
    out = pad + 300 * PS
    out[7] = pad[7] + early
    with pytest.raises(ClockPathError, match="an output edge precedes its pad edge"):
        clockpath.code_delays(pad, out, START, WINDOW, codes=2)


def test_entry_times_of_the_wrong_shape_raise():
    pad = START + PERIOD * np.arange(12)
    with pytest.raises(ClockPathError, match="entry times need one row for each code"):
        clockpath.code_delays(pad, pad + 300 * PS, START, WINDOW, codes=2, entry_times=np.tile(pad, (3, 1)))


def test_expected_delay_takes_the_median_unit_of_every_measured_bit():
    # Bits 0, 1 and 6 measured at 10, 15 and 10 ps a unit, so bit 2 counts 4 units of 10 ps
    assert clockpath.expected_delay([0, 1, 2, 64], [0.0, 10.0, 30.0, 640.0], 5) == pytest.approx(50.0)
    # Without code 1 the units are 15 and 10 ps, and bits 0 and 2 count 5 units of 12.5 ps
    assert clockpath.expected_delay([0, 2, 64], [0.0, 30.0, 640.0], 5) == pytest.approx(62.5)


def test_entry_node_of_an_unchanged_code():
    assert clockpath.entry_node(64, 64) == clockpath.ENTRY_NODES[0]
    assert clockpath.entry_node(0, 64) == clockpath.ENTRY_NODES[6]
    assert clockpath.code_settle(5, 5) == clockpath.ENTRY_SETTLE[0]


def test_summary_needs_two_codes_of_each_chain():
    assert clockpath.summarize([1e-9, 1.01e-9], [1e-9, 1.02e-9])["range_ps"] == pytest.approx(10.0)
    for even, odd in (([1e-9], [1e-9]), ([1e-9, 1.1e-9], [1e-9, 1.1e-9, 1.2e-9])):
        with pytest.raises(ClockPathError, match="equal delay lists of two codes or more"):
            clockpath.summarize(even, odd)
    with pytest.raises(ClockPathError, match="a delay is not a number"):
        clockpath.summarize([1e-9, np.nan], [1e-9, 1.1e-9])


def test_clock_figures_give_the_delays_in_ps():
    wave = clock_run()
    figures = clockpath.clock_figures(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)
    assert figures["delay_e_ps"] == pytest.approx([2880.0, 2900.0], abs=0.05)
    assert figures["delay_o_ps"] == pytest.approx([2887.0, 2906.0], abs=0.05)


def test_duty_cycle_of_one_pulse_without_a_low_phase_raises():
    time, wave = square([1e-9, 1.5e-9], 0.0, 4e-9)
    assert clockpath.phase_widths(time, wave, VDD / 2, 0.0, 4e-9)[1].size == 0
    with pytest.raises(ClockPathError, match="no whole clock period"):
        clockpath.duty_cycle(time, wave, VDD / 2, 0.0, 4e-9)


def entry_case(early=None):
    """A clock path run whose n0 falls 450 ps and n30 2600 ps after each rising pad edge, n0 once
    10 ps before its pad edge when EARLY names that edge."""
    wave = with_chain_nodes(clock_run(), {30: 2600 * PS}, {})
    time = wave["time"]
    pad = clockpath.crossings(time, wave["v(padp)"] - wave["v(padn)"], 0.0, True)
    pad = pad[pad > RUN_START - 0.1e-9]
    leads = np.full(pad.size, 450 * PS)
    if early is not None:
        leads[early] = -10 * PS
    _, wave["v(xdeskew.xeven.n0)"] = square(np.sort(np.concatenate([pad + leads, pad + leads + PERIOD / 2])),
                                            VDD, time[-1], high=VDD)
    return wave, time, pad


def test_entry_times_follow_the_highest_bit_changed_from_the_code_before():
    wave, time, pad = entry_case()
    rows = clockpath.entry_times(wave, time, "clke", pad, [0, 64], RUN_START - 0.1e-9, VDD / 2)
    first = np.isfinite(rows[0])
    assert rows[0][first] - pad[first] == pytest.approx(2600 * PS, abs=0.5 * PS)
    assert rows[1] - pad == pytest.approx(450 * PS, abs=0.5 * PS)


def test_entry_node_falling_before_one_pad_edge_raises():
    wave, time, pad = entry_case(early=5)
    with pytest.raises(ClockPathError, match="clke: node n0 falls before its pad edge"):
        clockpath.entry_times(wave, time, "clke", pad, [0, 64], RUN_START - 0.1e-9, VDD / 2)


# Polarity check and slicer clock windows at their bounds

def test_polarity_is_read_just_before_the_clock_starts():
    print("polarity: clke rises 140 ps after the clock starts, clko is low 0.2 ns before the first window")
    wave = clock_run(delay_e=(100 * PS, 111 * PS), delay_o=(500 * PS, 511 * PS), warmup=4e-9)
    time = wave["time"]

    # Hold clke high until 0.25 ns before the clock and glitch it after the polarity is read
    clke = wave["v(clke)"].copy()
    clke[time < 1.75e-9] = VDD
    clke[(time > 1.84e-9) & (time < 1.87e-9)] = VDD
    wave["v(clke)"] = clke
    delay_e, delay_o = clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2, warmup=4e-9)
    assert delay_e == pytest.approx([100 * PS, 111 * PS], abs=0.5 * PS)
    assert delay_o == pytest.approx([500 * PS, 511 * PS], abs=0.5 * PS)

    # Let clke settle only 0.15 ns before the clock
    clke[time < 1.85e-9] = VDD
    with pytest.raises(ClockPathError, match="clke must be low and clko high"):
        clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2, warmup=4e-9)


def test_run_that_ends_before_the_clock_starts_raises():
    print("polarity: waveforms end 0.5 ns before the clock starts")
    wave = clock_run(warmup=4e-9)
    keep = wave["time"] < 1.5e-9
    wave = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(ClockPathError, match="clke must be low and clko high"):
        clockpath.chain_delays(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2, warmup=4e-9)


def test_receiver_duty_is_taken_from_the_first_window_to_the_last():
    print("duty: ckp high 300 ps in the warm-up, 450 ps at code 126 and 550 ps at code 127")
    wave = clock_run(ckp_high=(450 * PS, 550 * PS), warm_ckp_high=300 * PS, warmup=4e-9)
    figures = clockpath.clock_figures(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2, warmup=4e-9)

    # 7 pulses of 450 ps and 6 of 550 ps, 7 low phases of 550 ps and 5 of 450 ps
    high = (7 * 450 + 6 * 550) / 13
    low = (7 * 550 + 5 * 450) / 12
    assert figures["ckp_duty_pct"] == pytest.approx(100 * high / (high + low), abs=0.05)
    assert figures["ckn_duty_pct"] == pytest.approx(100 * low / (high + low), abs=0.05)


@pytest.mark.parametrize("phase, high", [(0.62e-9, 450.0), (0.5e-9, 500.0)])
def test_slicer_clock_window_starts_one_edge_before_the_first_settled_pulse(phase, high):
    print(f"clock figures: a pulse 50 ps short whose pad edge comes {(phase - 0.6e-9) * 1e12:.0f} ps "
          "after the code settled")
    edge = RUN_START + RUN_WINDOW + phase
    wave = clock_run(phase=phase, short=(edge - 10 * PS, edge + 10 * PS, 50 * PS))
    figures = clockpath.clock_figures(wave, RUN_START, RUN_WINDOW, RUN_CODES, VDD / 2)
    assert figures["clke_high_ps_127"] == pytest.approx(high, abs=0.5)
    assert figures["clke_high_ps_126"] == pytest.approx(500.0, abs=0.5)


def test_window_without_a_whole_slicer_clock_pulse_raises():
    print("clock figures: the one settled clke pulse of code 127 ends after its 3.9 ns window")
    wave = clock_run(delay_o=(2387 * PS, 2406 * PS), windows=[RUN_WINDOW, 3.9e-9], phase=0.7e-9)
    with pytest.raises(ClockPathError, match="code 127: no whole high pulse of clke"):
        clockpath.clock_figures(wave, RUN_START, [RUN_WINDOW, 3.9e-9], RUN_CODES, VDD / 2)


# Clock path runs with ngspice replaced by recorded figures and a known waveform
BALANCE_LOG = "".join(f"{name} = {index + 1.5}\n" for index, name in enumerate(clockpath.BALANCE_FIGURES))
POWER_LOG = "clkrx_power_mw = 1.25\ndeskew_power_mw = 2.5\n"
TT_WINDOW = 5.25e-9


def fake_corner(tmp_path, process="tt", name="tt_fake", netlist="* phy netlist\n"):
    (tmp_path / "phy.spice").write_text(netlist)
    return Corner(name=name, process=process, vdd=VDD, temp=27.0, header=tmp_path / "corner.lib",
                  netlist=tmp_path / "phy.spice", workdir=tmp_path, seed="1")


def fake_ngspice(monkeypatch, tmp_path, wave, balance_log=BALANCE_LOG, power_log=POWER_LOG):
    """Answer each deck with its log and CPU seconds, and the transient's raw file with WAVE."""
    decks = {}

    def run_deck(deck, workdir, name):
        assert Path(workdir) == tmp_path
        decks[name] = deck
        return {"balance": (balance_log, 3.0, 1.0), "clockpath": (power_log, 40.0, 1.0)}[name]

    def read_raw(path):
        assert path == tmp_path / "clockpath.raw"
        return wave

    monkeypatch.setattr(clockpath, "run_deck", run_deck)
    monkeypatch.setattr(clockpath, "read_raw", read_raw)
    return decks


def test_clock_path_run_of_two_codes(monkeypatch, tmp_path):
    print("fake run: codes 0 and 1 at tt in windows of 5.25 ns after 4 ns of warm-up")
    wave = clock_run(delay_e=(2880 * PS, 2891 * PS), delay_o=(2887 * PS, 2899 * PS), windows=[TT_WINDOW] * 2,
                     warmup=4e-9)
    decks = fake_ngspice(monkeypatch, tmp_path, wave)
    result = clockpath.measure_clock_path(fake_corner(tmp_path), tmp_path, codes=[0, 1])
    assert result["codes"] == [0, 1]
    assert result["delay_e_ps"] == pytest.approx([2880.0, 2891.0], abs=0.5)
    assert result["delay_o_ps"] == pytest.approx([2887.0, 2899.0], abs=0.5)
    assert result["step_ps"] == pytest.approx(12.0, abs=0.5)
    assert result["residual_ps"] == pytest.approx(8.0, abs=0.5)
    assert (result["cpu_s"], result["cpu_transient_s"], result["cpu_balance_s"]) == (43.0, 40.0, 3.0)
    assert [result[name] for name in clockpath.BALANCE_FIGURES] == [1.5, 2.5, 3.5, 4.5, 5.5, 6.5]
    assert (result["clkrx_power_mw"], result["deskew_power_mw"]) == (1.25, 2.5)

    # Pads, neighbour lines, code steps and span of the deck
    deck = decks["clockpath"]
    assert "vsp srcp 0 pwl(0 0.41 2e-09 0.41 2.06e-09 0.79 2.5e-09 0.79 2.56e-09 0.41 3e-09 0.41 " in deck
    assert "vsn srcn 0 pwl(0 0.79 2e-09 0.79 2.06e-09 0.41 2.5e-09 0.41 2.56e-09 0.79 " in deck
    assert "deskew_load lines=16\n" in deck
    assert "vcode0 code0 0 pwl(0 0 1.125e-08 0 1.13e-08 1.2)\n" in deck
    assert "vcode1 code1 0 pwl(0 0)\n" in deck
    assert "tran 50p 1.65e-08\n" in deck
    assert "meas tran rx_current avg i(vrx) from=6e-09 to=1.65e-08\n" in deck
    assert "write clockpath.raw v(padp) v(padn) v(clke) v(clko)\n" in deck


def test_clock_duty_run_of_the_lowest_and_highest_code(monkeypatch, tmp_path):
    print("fake run: codes 0 and 127 at tt in windows of 6.25 ns, clke 30 ps short at code 127")
    wave = clock_run(ckp_high=480 * PS, shrink_e=(0.0, 30 * PS), windows=[TT_WINDOW + PERIOD] * 2, warmup=4e-9)
    decks = fake_ngspice(monkeypatch, tmp_path, wave)
    result = clockpath.measure_clock_duty(fake_corner(tmp_path), tmp_path)
    assert result["codes"] == [0, 127]
    assert result["ckp_duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["clke_high_ps_0"] == pytest.approx(500.0, abs=0.5)
    assert result["clke_high_ps_127"] == pytest.approx(470.0, abs=0.5)
    assert result["clko_high_ps_127"] == pytest.approx(500.0, abs=0.5)
    assert (result["cpu_s"], result["cpu_transient_s"], result["cpu_balance_s"]) == (43.0, 40.0, 3.0)
    assert result["clkrx_pair1_tail_vds_mv"] == 1.5
    assert result["deskew_power_mw"] == 2.5
    deck = decks["clockpath"]
    assert "vcode6 code6 0 pwl(0 0 1.225e-08 0 1.23e-08 1.2)\n" in deck
    assert "tran 50p 1.85e-08\n" in deck
    assert "write clockpath.raw v(padp) v(padn) v(clke) v(clko) v(ckp) v(ckn)\n" in deck


@pytest.mark.parametrize("codes", [[], [-1, 5], [0, 128]])
def test_codes_outside_the_line_raise_before_a_run(monkeypatch, tmp_path, codes):
    fake_ngspice(monkeypatch, tmp_path, None)
    monkeypatch.setattr(clockpath, "run_deck", None)
    with pytest.raises(ClockPathError, match="codes must lie in 0 to 127"):
        clockpath.measure_clock_path(fake_corner(tmp_path), tmp_path, codes=codes)


@pytest.mark.parametrize("log, missing", [("balance", "clkrx_pair2_gm_id"), ("power", "deskew_power_mw")])
def test_figure_missing_from_the_log_raises(monkeypatch, tmp_path, log, missing):
    balance = BALANCE_LOG.replace(f"{missing} =", "other =") if log == "balance" else BALANCE_LOG
    power = POWER_LOG.replace(f"{missing} =", "other =") if log == "power" else POWER_LOG
    fake_ngspice(monkeypatch, tmp_path, clock_run(windows=[TT_WINDOW + PERIOD] * 2, warmup=4e-9), balance, power)
    with pytest.raises(SpiceError, match=f"ngspice printed no {missing}$"):
        clockpath.measure_clock_duty(fake_corner(tmp_path), tmp_path)


def test_transistor_line_is_read_from_the_netlist_in_use(tmp_path):
    chain = "* phy\n.SUBCKT deskew_chain in out\n.ends\n"
    assert clockpath.transistor_line(fake_corner(tmp_path, netlist=chain))
    assert not clockpath.transistor_line(fake_corner(tmp_path, netlist=chain), "* phy netlist\n")
    assert clockpath.transistor_line(fake_corner(tmp_path), chain)
    assert not clockpath.transistor_line(fake_corner(tmp_path))


def test_process_comes_from_the_corner_or_its_name(tmp_path):
    assert clockpath.process_of(fake_corner(tmp_path, process="", name="ss_hot")) == "ss"
    assert clockpath.process_of(fake_corner(tmp_path, process="ff", name="tt_fake")) == "ff"


def test_code_windows_of_every_process():
    print("windows: a change of bit 6 and of bit 0, and the whole path, in ps")
    known = {"tt": (4620, 1670, 5250), "ff": (3795, 1595, 4250), "ss": (6270, 1820, 6850),
             "sf": (5610, 1760, 6250), "fs": (5610, 1760, 6250)}
    for process, (bit6, bit0, path) in known.items():
        assert clockpath.code_windows(process, [64, 65]) * 1e12 == pytest.approx([bit6, bit0])
        assert clockpath.code_windows(process, [64], entry=False) * 1e12 == pytest.approx([path])


def test_select_line_settling_of_every_bit():
    known = [350, 350, 400, 450, 550, 550, 600]
    assert [clockpath.code_settle(0, 1 << bit) * 1e12 for bit in range(7)] == pytest.approx(known)


def test_entry_node_and_window_of_a_change_of_each_bit():
    print("windows: a change from code 0 of each bit alone at tt, in ps")
    assert [clockpath.entry_node(0, 1 << bit) for bit in range(7)] == [30, 30, 30, 28, 24, 16, 0]
    widths = [clockpath.code_windows("tt", [1 << bit])[0] * 1e12 for bit in range(7)]
    assert widths == pytest.approx([1670, 1670, 1720, 1950, 2410, 3130, 4620])
