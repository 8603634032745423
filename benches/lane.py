#!/usr/bin/env python3
# Lane bench

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import clockpath, datapath, lanedeck, lanemeasure, measure, spice, stimulus  # noqa: E402

UI = stimulus.UI
STANDIN_DIR = Path(__file__).resolve().parent / "standin"
COARSE_CODES = (0, 24, 48, 72, 96, 112)
FINE_SPAN = 3

# Sampling instant assumed before it is measured
# Measured between 17 and 21 ps at tt, it only sets the centre of the fine code window.
INSTANT_PRIOR = 20e-12

# Clock receiver delay on the forwarded clock less that on the coarse run's bench source
# The bench source has 60 ps edges and 0.19 V a side, and the fine runs through the forwarded
# clock's own transmitter measured 41 to 64 ps more at the five corners. It only places the fine
# code window.
SOURCE_OFFSET = 52e-12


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


def planned_offsets(delay_e, delay_o, instant_e, instant_o):
    """Sample of each slicer less the middle of its bit at every code, and the copy of each code.

    A data edge crosses the pad together with the forwarded clock's edge, so a slicer samples the
    middle of its bit when its clock path less its sampling instant is half a UI, modulo one UI.
    Both slicers of a code are referred to the same copy.
    """
    delay_e = np.asarray(delay_e, dtype=float)
    delay_o = np.asarray(delay_o, dtype=float)
    if delay_e.ndim != 1 or delay_e.shape != delay_o.shape or delay_e.size < 2:
        raise ValueError("the two chains need one delay for each code")
    if not (np.all(np.isfinite(delay_e)) and np.all(np.isfinite(delay_o))):
        raise ValueError("a clock path delay is not a number")
    sample_e = delay_e - instant_e - UI / 2
    sample_o = delay_o - instant_o - UI / 2
    copy = np.round(0.5 * (sample_e + sample_o) / UI).astype(int)
    return sample_e - copy * UI, sample_o - copy * UI, copy


def choose_code(delay_e, delay_o, instant_e, instant_o):
    """Index of the code whose worse slicer samples nearest the middle of its bit.

    Where the line spans more than one UI, each copy one UI apart has its own best code, and of
    those within one step of the best, the copy farthest from both ends of the range is kept.
    """
    error_e, error_o, copy = planned_offsets(delay_e, delay_o, instant_e, instant_o)
    worst = np.maximum(np.abs(error_e), np.abs(error_o))
    step = np.max(np.abs(np.diff(delay_e)))

    # Best code of each copy, then the copy farthest from the ends among the good ones
    best_codes = [int(np.flatnonzero(copy == k)[np.argmin(worst[copy == k])]) for k in np.unique(copy)]
    good = [code for code in best_codes if worst[code] <= worst.min() + step]
    last = len(worst) - 1
    code = max(good, key=lambda c: min(c, last - c))
    return code, float(error_e[code]), float(error_o[code])


def launch_edges(corner, workdir, netlist_text, count):
    """Rising edges of the logic's word clock from a short txclk run, and its CPU seconds."""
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
    return rising[0] + stimulus.WORD_PERIOD * np.arange(count), cpu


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

    # Measure the clock path at coarse codes from a bench source
    # The deskew bench's own run keeps only the edges that see a settled code, because a code
    # step of 400 ps at ss_hot swallowed a slicer clock pulse and shifted the edge pairing of a
    # run that paired edges in order. Codes above 112 stay out, because the code is kept away
    # from the ends of the range.
    coarse = list(COARSE_CODES)
    log(f"clock path: pad to slicer clock at coarse codes {coarse}, bench source")
    path = clockpath.measure_clock_path(corner, workdir / "clockpath_coarse", netlist_text=netlist_text,
                                        codes=coarse)
    coarse_e = np.asarray(path["delay_e_ps"]) * 1e-12 + SOURCE_OFFSET
    coarse_o = np.asarray(path["delay_o_ps"]) * 1e-12 + SOURCE_OFFSET
    cpu = path["cpu_s"]
    cpu_total += cpu
    log(f"cpu: coarse clock path run {cpu:.1f} s")
    log("clock path: even " + ", ".join(f"{d * 1e12:.0f}" for d in coarse_e) + " ps, odd "
        + ", ".join(f"{d * 1e12:.0f}" for d in coarse_o) + " ps")

    # Choose the code on the coarse table
    every = np.arange(clockpath.CODES)
    estimate_e = np.interp(every, coarse, coarse_e)
    estimate_o = np.interp(every, coarse, coarse_o)
    if args.code is None:
        guess, _, _ = choose_code(estimate_e[:coarse[-1] + 1], estimate_o[:coarse[-1] + 1], INSTANT_PRIOR,
                                  INSTANT_PRIOR)
    else:
        if not 0 <= args.code < clockpath.CODES:
            raise ValueError(f"--code must lie in 0 to {clockpath.CODES - 1}")
        guess = args.code

    # Measure the codes around it through the forwarded clock's own transmitter
    # When the best code falls on the edge of the window, the coarse table is moved by the mean
    # difference that the run found and the code is chosen again, at most twice.
    for attempt in range(3):
        fine = list(range(max(0, guess - FINE_SPAN), min(clockpath.CODES - 1, guess + FINE_SPAN) + 1))
        log(f"clock path: codes {fine[0]} to {fine[-1]} through ser8, txdrv and the channel")
        delay_e, delay_o, clock_rise, cpu = datapath.clock_path(
            corner, workdir / f"clockpath_fine{attempt}", fine, (estimate_e[fine], estimate_o[fine]),
            netlist_text)
        cpu_total += cpu
        log(f"cpu: fine clock path run {cpu:.1f} s")
        log("clock path: even " + ", ".join(f"{d * 1e12:.1f}" for d in delay_e) + " ps, odd "
            + ", ".join(f"{d * 1e12:.1f}" for d in delay_o) + " ps")
        print(f"clock_path_shift_e_ps = {np.mean(delay_e - estimate_e[fine]) * 1e12:.2f}")
        print(f"clock_path_shift_o_ps = {np.mean(delay_o - estimate_o[fine]) * 1e12:.2f}")
        index, _, _ = choose_code(delay_e, delay_o, INSTANT_PRIOR, INSTANT_PRIOR)
        if args.code is not None or 0 < index < len(fine) - 1 or fine[index] in (0, coarse[-1]):
            break
        estimate_e = estimate_e + np.mean(delay_e - estimate_e[fine])
        estimate_o = estimate_o + np.mean(delay_o - estimate_o[fine])
        guess, _, _ = choose_code(estimate_e[:coarse[-1] + 1], estimate_o[:coarse[-1] + 1], INSTANT_PRIOR,
                                  INSTANT_PRIOR)
    else:
        raise datapath.SamplingError("the best code stays on the edge of the fine window")

    # Measure the sampling instants of both slicers for both edges
    # The slicer clocks come through the deskew line at the code chosen so far, whose output
    # edge is the lane's. The code is then chosen again among the fine codes.
    provisional = fine[index] if args.code is None else args.code
    log(f"data path: sampling instants referred to the pad, clocked through the deskew line at code {provisional}")
    instants, instant_rise, cpu = datapath.sampling_instants(corner, workdir / "instants", provisional,
                                                              netlist_text, log=log)
    cpu_total += cpu
    log(f"cpu: sampling instant runs {cpu:.1f} s")
    for (name, direction), value in instants.items():
        print(f"sampling_instant_{name}_{direction}_ps = {value * 1e12:.2f}")
    instant_e = 0.5 * (instants[("e", "rise")] + instants[("e", "fall")])
    instant_o = 0.5 * (instants[("o", "rise")] + instants[("o", "fall")])
    print(f"sampling_instant_e_ps = {instant_e * 1e12:.2f}")
    print(f"sampling_instant_o_ps = {instant_o * 1e12:.2f}")

    # Print the plan of the code that the lane will run
    if args.code is None:
        index, _, _ = choose_code(delay_e, delay_o, instant_e, instant_o)
        code = fine[index]
    else:
        code = args.code
        index = fine.index(code)
        log(f"deskew code {code} given on the command line")
    planned_e, planned_o, _ = planned_offsets(delay_e, delay_o, instant_e, instant_o)
    print(f"deskew_code = {code}")
    print(f"clock_path_e_ps = {delay_e[index] * 1e12:.2f}")
    print(f"clock_path_o_ps = {delay_o[index] * 1e12:.2f}")
    print(f"planned_offset_e_ps = {planned_e[index] * 1e12:.2f}")
    print(f"planned_offset_o_ps = {planned_o[index] * 1e12:.2f}")
    print(f"clock_rise_e_ps = {clock_rise[0] * 1e12:.2f}")
    print(f"clock_rise_o_ps = {clock_rise[1] * 1e12:.2f}")
    print(f"instant_clock_rise_e_ps = {instant_rise['e'] * 1e12:.2f}")
    print(f"instant_clock_rise_o_ps = {instant_rise['o'] * 1e12:.2f}")

    # Run the whole lane
    sequence = stimulus.lane_sequence()
    words = len(sequence.words)
    edges, cpu = launch_edges(corner, workdir / "txclk", netlist_text, words + 8)
    cpu_total += cpu
    stop = edges[words] + 4 * stimulus.WORD_PERIOD
    log(f"lane: {len(sequence.bits)} bits, {words} words, {stop * 1e9:.1f} ns")
    deck = lanedeck.lane_deck(corner, sequence, edges, code, stop, netlist_text=netlist_text)
    _, cpu, wall = spice.run_deck(deck, workdir, "lane")
    cpu_total += cpu
    log(f"cpu: lane run {cpu:.1f} s ({wall:.1f} s wall) for {len(sequence.bits)} bits")
    print(f"lane_cpu_s_per_bit = {cpu / len(sequence.bits):.2f}")
    wave = spice.read_raw(workdir / "lane.raw")
    time = wave["time"]
    vdd = corner.vdd

    # Compare the bits
    words_in = lanemeasure.received_words(time, wave, vdd)
    errors, compared = lanemeasure.compare_stream("demultiplexer", words_in, sequence)
    slicer_bits, _ = lanemeasure.slicer_stream(time, wave, vdd)
    slicer_errors, slicer_compared = lanemeasure.compare_stream("slicers", slicer_bits, sequence)
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"slicer_errors = {slicer_errors}")
    print(f"slicer_bits = {slicer_compared}")

    # Measure at the transmitter pads
    tx_diff = wave["v(txp)"] - wave["v(txn)"]
    tx_common = 0.5 * (wave["v(txp)"] + wave["v(txn)"])
    capture = edges[sequence.marker_start // stimulus.WORD_BITS + 1]
    origin = lanemeasure.transmit_origin(time, tx_diff, sequence, capture)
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
    prbs_sent = sequence.bits[sequence.prbs_start:sequence.prbs_start + sequence.prbs_length]
    eye = measure.eye(time, rx_diff, prbs_sent, prbs_start + delay, UI)
    print(f"eye_height_mv = {eye['height_v'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['width_s'] / UI:.4f}")
    print(f"eye_one_mv = {eye['one_v'] * 1e3:.2f}")
    print(f"eye_zero_mv = {eye['zero_v'] * 1e3:.2f}")

    # Compare the sampling point with the eye centre
    # The lane's own clock path and the data eye's place against the forwarded clock split any
    # difference from the plan into its clock and its data part.
    forwarded = wave["v(frxp)"] - wave["v(frxn)"]
    pad_times, pad_directions = measure.crossings(time, forwarded, level=0.0, start=eye_start - 3e-9, stop=eye_stop)
    skew = (eye["centre_s"] - pad_times) % UI - UI / 2
    print(f"eye_centre_skew_ps = {np.mean(skew) * 1e12:.2f}")
    plan = {"e": (instant_e, planned_e[index], delay_e[index], 1),
            "o": (instant_o, planned_o[index], delay_o[index], -1)}
    for name, (instant, planned, planned_delay, direction) in plan.items():
        clock_times, directions = measure.crossings(time, wave[f"v(clk{name})"], level=vdd / 2,
                                                    start=eye_start, stop=eye_stop)
        rising = clock_times[directions > 0]
        if len(rising) == 0:
            raise datapath.SamplingError(f"clk{name} does not run in the eye window")
        sample = rising - instant
        offset = float(np.mean((sample - eye["centre_s"] + UI / 2) % UI - UI / 2))
        lane_delay = datapath.folded_delays(pad_times[pad_directions == direction], rising, eye_start,
                                            eye_stop - eye_start, [planned_delay], settle=0.0)[0]
        print(f"sample_offset_{name}_ps = {offset * 1e12:.2f}")
        print(f"lane_clock_path_{name}_ps = {lane_delay * 1e12:.2f}")
        print(f"sample_plan_error_{name}_ps = {(offset - planned) * 1e12:.2f}")

    lanemeasure.plot_eye(workdir / "eye.png", time, rx_diff, eye_start, eye_stop, eye["centre_s"], eye)
    log(f"eye plot written to {workdir / 'eye.png'}")

    log(f"cpu: lane bench total {cpu_total:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, clockpath.ClockPathError, ValueError, FileNotFoundError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
