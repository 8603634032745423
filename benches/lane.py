#!/usr/bin/env python3
# Lane bench

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import clockpath, datapath, lanedeck, measure, spice, stimulus  # noqa: E402

UI = stimulus.UI
STANDIN_DIR = Path(__file__).resolve().parent / "standin"


def log(message):
    print(message, flush=True)


def netlist_with_standins(corner, names):
    """Cells from signoff's netlist, with behavioural stand-ins swapped in for NAMES."""
    text = corner.netlist.read_text()
    for name in names:
        pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", re.IGNORECASE | re.MULTILINE | re.DOTALL)
        text, count = pattern.subn("", text)
        if count != 1:
            raise spice.SpiceError(f"stand-in: cell {name} found {count} times in the netlist")
        text += "\n" + (STANDIN_DIR / f"{name}.spice").read_text()
    return text


def choose_code(delay_e, delay_o, sampling_instant):
    """Code whose two slicer edges fall nearest the centre of their bits, kept away from the ends.

    A data edge crosses the pad together with the forwarded clock's edge, so the sample sits
    in the middle of its bit when the clock path less the sampling instant is half a UI, modulo
    one UI. Where the line spans more than one UI, each copy one UI apart has its own best code,
    and the copy farthest from both ends of the range is kept.
    """
    delay_e = np.asarray(delay_e, dtype=float)
    delay_o = np.asarray(delay_o, dtype=float)
    if delay_e.shape != delay_o.shape or delay_e.size < 2:
        raise ValueError("the two chains need one delay for each code")
    mean = 0.5 * (delay_e + delay_o) - sampling_instant - UI / 2
    copy = np.round(mean / UI).astype(int)
    error_e = delay_e - sampling_instant - UI / 2 - copy * UI
    error_o = delay_o - sampling_instant - UI / 2 - copy * UI
    worst = np.maximum(np.abs(error_e), np.abs(error_o))
    step = np.max(np.abs(np.diff(delay_e)))

    # Best code of each copy, then the copy farthest from the ends among the good ones
    best_codes = [int(np.flatnonzero(copy == k)[np.argmin(worst[copy == k])]) for k in np.unique(copy)]
    good = [code for code in best_codes if worst[code] <= worst.min() + step]
    last = delay_e.size - 1
    code = max(good, key=lambda c: min(c, last - c))
    return code, float(error_e[code]), float(error_o[code])


def launch_edges(corner, workdir, netlist_text, count):
    """Rising edges of the logic's word clock, from a short txclk run."""
    _, cpu, _ = spice.run_deck(lanedeck.txclk_deck(corner, netlist_text=netlist_text), workdir, "txclk_phase")
    log(f"cpu: txclk phase run {cpu:.1f} s")
    wave = spice.read_raw(workdir / "txclk_phase.raw")
    times, directions = measure.crossings(wave["time"], wave["v(ck250)"], level=corner.vdd / 2)
    rising = times[directions > 0]
    rising = rising[rising > 6e-9]
    if len(rising) < 3:
        raise spice.SpiceError("txclk phase: the word clock does not run")
    period = np.diff(rising)
    if np.any(np.abs(period - stimulus.WORD_PERIOD) > 20e-12):
        raise spice.SpiceError(f"txclk phase: ck250 period {period * 1e9} ns")
    return rising[0] + stimulus.WORD_PERIOD * np.arange(count)


def sample_levels(time, wave, at, vdd):
    """Logic levels of WAVE at the times AT; a level within 20 % of vdd/2 counts as unknown (-1)."""
    values = np.interp(at, time, wave)
    levels = (values > vdd / 2).astype(int)
    levels[np.abs(values - vdd / 2) < 0.2 * vdd] = -1
    return levels


def received_words(time, wave, vdd, window=200e-12):
    """Words as the logic captures them on the rising edge of rck250.

    A bit that is not settled for WINDOW on both sides of the edge counts as unknown, which
    stands for the logic flip-flop's setup and hold.
    """
    clock_times, directions = measure.crossings(time, wave["v(rck_logic)"], level=vdd / 2)
    rising = clock_times[directions > 0]
    rising = rising[(rising - window > time[0]) & (rising + window < time[-1])]
    columns = []
    for bit in range(stimulus.WORD_BITS):
        levels = [sample_levels(time, wave[f"v(r{bit})"], rising + shift, vdd)
                  for shift in (-window, 0.0, window)]
        column = levels[1].copy()
        column[(levels[0] != levels[1]) | (levels[2] != levels[1])] = -1
        columns.append(column)
    return np.stack(columns, axis=1)


def slicer_stream(time, wave, vdd):
    """Bits straight from the two slicers in time order, as a check beside the demultiplexer."""
    samples = []
    for clock, output in (("v(clke)", "v(qe)"), ("v(clko)", "v(qo)")):
        clock_times, directions = measure.crossings(time, wave[clock], level=vdd / 2)
        rising = clock_times[directions > 0]
        rising = rising[rising + 450e-12 < time[-1]]
        levels = sample_levels(time, wave[output], rising + 450e-12, vdd)
        samples += list(zip(rising, levels))
    samples.sort()
    return np.array([level for _, level in samples], dtype=int), np.array([t for t, _ in samples])


def compare_stream(name, rx_levels, sequence):
    """Errors over the PRBS, with the latency found once from the marker.

    RX_LEVELS holds 0, 1 or -1 for a bit that was not settled; an unsettled bit is an error.
    """
    rx_levels = np.asarray(rx_levels).reshape(-1)
    unknown = rx_levels < 0
    rx_bits = np.where(unknown, 0, rx_levels)
    start = measure.find_marker(rx_bits, stimulus.MARKER)
    offset = start - sequence.marker_start

    def errors_over(first, length):
        sent = sequence.bits[first:first + length]
        errors, compared = measure.compare(rx_bits, sent, offset + first)
        span = slice(offset + first, offset + first + length)
        return errors + int(np.sum(unknown[span] & (sent == 0))), compared

    errors, compared = errors_over(sequence.prbs_start, sequence.prbs_length)
    burst_errors, _ = errors_over(sequence.burst_start, sequence.burst_length)
    log(f"{name}: marker at received bit {start}, {errors} errors in {compared} PRBS bits, "
        f"{burst_errors} in the 1010 burst, {int(unknown.sum())} unsettled bits in the stream")
    return errors, compared


def transmit_origin(time, vdiff, sequence, capture_edge):
    """Time at which bit 0 of the sequence would start at the transmitter pads."""
    times, directions = measure.crossings(time, vdiff, level=0.0, start=capture_edge)
    rising = times[directions > 0]
    if len(rising) == 0:
        raise spice.SpiceError("no marker edge at the transmitter pads")
    origin = rising[0] - sequence.marker_start * UI

    # Refine on the burst, whose every bit boundary is an edge
    start = origin + (sequence.burst_start + 0.5) * UI
    stop = origin + (sequence.burst_start + sequence.burst_length - 0.5) * UI
    times, _ = measure.crossings(time, vdiff, level=0.0, start=start, stop=stop)
    offsets = (times - origin + UI / 2) % UI - UI / 2
    if len(offsets) < sequence.burst_length // 2:
        raise spice.SpiceError("too few burst edges at the transmitter pads")
    return origin + float(np.mean(offsets))


def plot_eye(path, time, vdiff, start, stop, centre):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid_t, grid_v = measure.uniform(time, vdiff, 1e-12)
    keep = (grid_t >= start) & (grid_t < stop)
    grid_t, grid_v = grid_t[keep], grid_v[keep]
    phase = (grid_t - centre + UI) % (2 * UI) - UI
    order = np.argsort(grid_t)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
    for segment in np.split(order, breaks):
        axes.plot(phase[segment] * 1e12, grid_v[segment] * 1e3, color="tab:blue", linewidth=0.5)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("differential voltage at receiver pad (mV)")
    axes.set_title("Receiver pad eye, PRBS7 at 2 Gb/s, transistor lane")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="whole transistor lane at one corner")
    parser.add_argument("--standin", default="", help="comma-separated cells replaced by stand-ins")
    parser.add_argument("--code", type=int, help="deskew code instead of the computed one")
    args = parser.parse_args()

    corner = spice.corner_from_env()
    workdir = corner.workdir
    standins = [name for name in args.standin.split(",") if name]
    netlist_text = netlist_with_standins(corner, standins) if standins else corner.netlist.read_text()
    log(f"lane at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C")
    if standins:
        log("stand-ins: " + ", ".join(standins))
    cpu_total = 0.0

    # Measure the clock path at every sixteenth code
    # The top codes stay out of the coarse table, because at ss_hot the line loses its clock
    # above code 123, and the choice keeps away from the ends of the range anyway.
    coarse = list(range(0, clockpath.CODES, 16))
    log(f"clock path: pad to slicer clock at {len(coarse)} coarse codes")
    path = clockpath.measure_clock_path(corner, workdir / "clockpath_coarse", netlist_text=netlist_text,
                                        codes=coarse)
    cpu_total += path["cpu_s"]
    log(f"cpu: coarse clock path run {path['cpu_s']:.1f} s")

    # Measure the sampling instant
    log("data path: slicer sampling instant referred to the pad")
    instant, cpu = datapath.sampling_instant(corner, workdir / "datapath", netlist_text=netlist_text)
    cpu_total += cpu
    log(f"cpu: sampling instant runs {cpu:.1f} s")
    print(f"sampling_instant_ps = {instant * 1e12:.2f}")

    # Choose the deskew code on the coarse table, then again on the codes around it
    every = np.arange(coarse[-1] + 1)
    estimate_e = np.interp(every, coarse, np.asarray(path["delay_e_ps"]) * 1e-12)
    estimate_o = np.interp(every, coarse, np.asarray(path["delay_o_ps"]) * 1e-12)
    guess, _, _ = choose_code(estimate_e, estimate_o, instant)
    fine = list(range(max(0, guess - 5), min(coarse[-1] + 1, guess + 6)))
    log(f"clock path: codes {fine[0]} to {fine[-1]} around code {guess}")
    path = clockpath.measure_clock_path(corner, workdir / "clockpath_fine", netlist_text=netlist_text,
                                        codes=fine)
    cpu_total += path["cpu_s"]
    log(f"cpu: fine clock path run {path['cpu_s']:.1f} s")
    delay_e = np.asarray(path["delay_e_ps"]) * 1e-12
    delay_o = np.asarray(path["delay_o_ps"]) * 1e-12
    index, error_e, error_o = choose_code(delay_e, delay_o, instant)
    code = fine[index]
    print(f"deskew_code = {code}")
    print(f"clock_path_e_ps = {delay_e[index] * 1e12:.2f}")
    print(f"clock_path_o_ps = {delay_o[index] * 1e12:.2f}")
    print(f"planned_offset_e_ps = {error_e * 1e12:.2f}")
    print(f"planned_offset_o_ps = {error_o * 1e12:.2f}")
    if args.code is not None:
        code = args.code
        log(f"deskew code {code} given on the command line, planned offsets do not apply")

    # Run the whole lane
    sequence = stimulus.lane_sequence()
    words = len(sequence.words)
    edges = launch_edges(corner, workdir / "txclk", netlist_text, words + 8)
    stop = edges[words] + 4 * stimulus.WORD_PERIOD
    log(f"lane: {len(sequence.bits)} bits, {words} words, {stop * 1e9:.1f} ns")
    deck = lanedeck.lane_deck(corner, sequence, edges, code, stop, netlist_text=netlist_text)
    _, cpu, wall = spice.run_deck(deck, workdir, "lane")
    cpu_total += cpu
    log(f"cpu: lane run {cpu:.1f} s ({wall:.1f} s wall) for {len(sequence.bits)} bits")
    wave = spice.read_raw(workdir / "lane.raw")
    time = wave["time"]
    vdd = corner.vdd

    # Compare the bits
    words_in = received_words(time, wave, vdd)
    errors, compared = compare_stream("demultiplexer", words_in, sequence)
    slicer_bits, _ = slicer_stream(time, wave, vdd)
    slicer_errors, _ = compare_stream("slicers", slicer_bits, sequence)
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"slicer_errors = {slicer_errors}")

    # Measure at the transmitter pads
    tx_diff = wave["v(txp)"] - wave["v(txn)"]
    tx_common = 0.5 * (wave["v(txp)"] + wave["v(txn)"])
    capture = edges[sequence.marker_start // stimulus.WORD_BITS + 1]
    origin = transmit_origin(time, tx_diff, sequence, capture)
    first, last = sequence.marker_start, sequence.prbs_start + sequence.prbs_length
    measured_bits = sequence.bits[first:last]
    measured_origin = origin + first * UI
    vod_low, vod_high = measure.vod(time, tx_diff, measured_bits, measured_origin, UI)
    vcm_error = measure.vcm_error(time, tx_common, measured_bits, measured_origin, UI, vref=0.6)
    burst_start = origin + (sequence.burst_start + 1) * UI
    burst_stop = origin + (sequence.burst_start + sequence.burst_length - 1) * UI
    dcd = measure.dcd(time, tx_diff, burst_start, burst_stop)
    print(f"vod_mv = {vod_low * 1e3:.2f}")
    print(f"vod_mv = {vod_high * 1e3:.2f}")
    print(f"vcm_error_mv = {vcm_error * 1e3:.2f}")
    print(f"dcd_ps = {dcd * 1e12:.2f}")

    # Measure the energy over the PRBS
    prbs_start = origin + sequence.prbs_start * UI
    prbs_stop = prbs_start + sequence.prbs_length * UI
    powers = {name: -vdd * wave[f"i(vsup_{name})"] for name in lanedeck.BLOCK_SUPPLIES}
    breakdown = measure.energy_breakdown(time, powers, prbs_start, prbs_stop)
    energy = measure.energy(time, powers, prbs_start, prbs_stop, sequence.prbs_length)
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    for name, joules in breakdown.items():
        print(f"power_{name}_mw = {joules / (prbs_stop - prbs_start) * 1e3:.3f}")

    # Measure the eye at the receiver pads
    rx_diff = wave["v(rxp)"] - wave["v(rxn)"]
    rx_times, rx_directions = measure.crossings(time, rx_diff, level=0.0, start=capture)
    delay = rx_times[rx_directions > 0][0] - (origin + sequence.marker_start * UI)
    print(f"channel_delay_ps = {delay * 1e12:.2f}")
    eye_start = prbs_start + delay + UI
    eye_stop = prbs_stop + delay
    eye = measure.eye(time, rx_diff, UI, eye_start, eye_stop)
    print(f"eye_height_mv = {eye['height_v'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['width_s'] / UI:.4f}")

    # Compare the sampling point with the eye centre
    for name, clock in (("e", "v(clke)"), ("o", "v(clko)")):
        clock_times, directions = measure.crossings(time, wave[clock], level=vdd / 2, start=eye_start, stop=eye_stop)
        sample = clock_times[directions > 0] - instant
        offset = (sample - eye["centre_s"] + UI / 2) % UI - UI / 2
        print(f"sample_offset_{name}_ps = {np.mean(offset) * 1e12:.2f}")

    plot_eye(workdir / "eye.png", time, rx_diff, eye_start, eye_stop, eye["centre_s"])
    log(f"eye plot written to {workdir / 'eye.png'}")

    log(f"cpu: lane bench total {cpu_total:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, clockpath.ClockPathError, ValueError, FileNotFoundError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
