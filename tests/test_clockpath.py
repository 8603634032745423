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
              invert_e=False, invert_o=False, lead=0.0, warmup=0.0, mixed_shrink=0.0):
    """Waveforms of a clock path run: pads, ckp, ckn, clke and clko on a 1 ps grid.

    Each chain's output edge follows its pad edge by the delay of the code window in which the
    edge met the line's moved load, LEAD after the pad edge, and SHRINK shortens the high pulse of
    the slicer clock at that code. MIXED_SHRINK shortens more the pulses that entered within 0.3 ns
    after a code change.
    """
    stop = RUN_START + len(RUN_CODES) * RUN_WINDOW
    rise = RUN_START - warmup + PERIOD * np.arange(int((stop - RUN_START + warmup) / PERIOD))
    fall = rise + PERIOD / 2
    code = np.clip(((rise + lead - RUN_START) // RUN_WINDOW).astype(int), 0, len(RUN_CODES) - 1)
    wave = {}
    t, pad = square(np.sort(np.concatenate([rise, fall])), -0.19, stop, low=-0.19, high=0.19)
    wave["time"] = t
    wave["v(padp)"] = 0.6 + pad / 2
    wave["v(padn)"] = 0.6 - pad / 2
    receiver = 400 * PS
    _, wave["v(ckp)"] = square(np.sort(np.concatenate([rise + receiver, rise + receiver + ckp_high])), 0.0, stop,
                               high=VDD)
    _, wave["v(ckn)"] = square(np.sort(np.concatenate([rise + receiver, rise + receiver + ckp_high])), VDD, stop,
                               high=VDD)
    delay_e = np.asarray(delay_e)[code] + np.where(rise < RUN_START, 40 * PS, 0.0)
    delay_o = np.asarray(delay_o)[code] + np.where(rise < RUN_START, 40 * PS, 0.0)
    mixed = (code > 0) & (rise + lead - RUN_START - code * RUN_WINDOW < 0.3e-9)
    even = np.sort(np.concatenate([rise + delay_e,
                                   fall + delay_e - np.asarray(shrink_e)[code] - np.where(mixed, mixed_shrink, 0.0)]))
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
