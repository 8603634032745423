#!/usr/bin/env python3
# Lane at half speed

import argparse
import importlib.util
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import lanecompare, lanedeck, lanemodes, measure, modelparams, spice, stimulus  # noqa: E402

UI = stimulus.UI
TRAINING_CASE = "train_half"


def lane_bench():
    path = Path(__file__).resolve().parent / "lane.py"
    spec = importlib.util.spec_from_file_location("lane_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def log(message):
    print(message, flush=True)


def main():
    parser = argparse.ArgumentParser(description="whole transistor lane at 1 Gb/s on the code trained on the model")
    parser.add_argument("--params", metavar="PATH", type=Path,
                        help="take the params from PATH instead of the block runs")
    parser.add_argument("--block-jobs", type=int, default=2, help="block runs side by side")
    args = parser.parse_args()

    lane = lane_bench()
    corner = spice.corner_from_env()
    workdir = corner.workdir
    netlist_text = corner.netlist.read_text()
    names = lane.FigureNames()
    figure = names.figure
    cpu_total = 0.0
    log(f"half-speed lane at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C")

    # Run the blocks and write the params
    if args.params:
        params_path = args.params.resolve()
        log(f"params from {params_path}, no block runs")
    else:
        params_path, cpu = lane.params_from_blocks(corner, workdir, netlist_text, names, args.block_jobs)
        cpu_total += cpu
    params = modelparams.read_params(params_path)

    # Train at half speed on the model
    code, low, high, cpu = lane.train(params_path, workdir / "training", names, case=TRAINING_CASE)
    cpu_total += cpu
    _, _, _, choice = lanemodes.read_sample_choice(workdir / "training" / f"{TRAINING_CASE}.log")
    log(f"training: lane 0 trained at half speed to code {code}, window {low} to {high}, sample choice {choice}")
    figure("deskew_code", code, 0)
    figure("deskew_window_low", low, 0)
    figure("deskew_window_high", high, 0)
    figure("model_sample_choice", choice, 0)

    # Run the whole lane on doubled bits
    sequence = lanemodes.half_sequence()
    words = len(sequence.words)
    edges, cpu = lanedeck.word_clock_edges(corner, workdir / "txclk", netlist_text, words + 8)
    log(f"cpu: txclk phase run {cpu:.1f} s")
    cpu_total += cpu
    stop = edges[words] + 4 * stimulus.WORD_PERIOD
    log(f"lane: {len(sequence.bits) // 2} bits at 1 Gb/s, {words} words, {stop * 1e9:.1f} ns")
    deck = lanedeck.lane_deck(corner, sequence, edges, code, stop, netlist_text=netlist_text)
    _, cpu, wall = spice.run_deck(deck, workdir, "lane")
    cpu_total += cpu
    log(f"cpu: lane run {cpu:.1f} s ({wall:.1f} s wall) for {len(sequence.bits)} line bits")
    wave = spice.read_raw(workdir / "lane.raw")
    time = lanecompare.wave_trace(wave, "time")

    # Measure the eye at the receiver pads at 1 Gb/s
    rx_diff = lanecompare.wave_trace(wave, "v(rxp)") - lanecompare.wave_trace(wave, "v(rxn)")
    capture = edges[sequence.marker_start // stimulus.WORD_BITS + 1]
    arrival = lanecompare.rx_arrival(time, rx_diff, sequence, capture)
    prbs = sequence.bits[sequence.prbs_start:sequence.prbs_start + sequence.prbs_length:2]
    eye = measure.eye(time, rx_diff, prbs, arrival + sequence.prbs_start * UI, 2 * UI)
    figure("eye_height_mv", eye["height_v"] * 1e3)
    figure("eye_width_ui", eye["width_s"] / (2 * UI), 4)
    figure("eye_width_ps", eye["width_s"] * 1e12, 1)

    # Read both slicers and keep the sample nearer the eye centre
    decisions = lanecompare.slicer_decisions(time, wave, corner.vdd)
    phases = lanecompare.read_phases(decisions, sequence, arrival)
    model = lane.model_sampling(params, code, corner.temp)
    instants = {chain: model[chain]["instant"] for chain in "eo"}
    centre = eye["centre_s"] - arrival - sequence.prbs_start * UI
    offsets = lanemodes.sample_offsets(phases, instants, centre)
    kept = lanemodes.kept_chain(offsets)
    first, last = sequence.burst_start, sequence.prbs_start + sequence.prbs_length
    reads = lanemodes.half_reads(decisions, phases, sequence, arrival, first, last)
    errors = lanemodes.half_errors(reads, sequence, first // 2, last // 2)
    for chain in "eo":
        phase, parity = phases[chain]
        log(f"slicer {chain}: reads the {'second' if parity else 'first'} copy, sample "
            f"{offsets[chain] * 1e12:.1f} ps from the eye centre, {errors[chain]} errors")
        figure(f"sample_offset_{chain}_ps", offsets[chain] * 1e12, 1)
        figure(f"slicer_errors_{chain}", errors[chain], 0)
    figure("kept_slicer_odd", 1 if kept == "o" else 0, 0)
    figure("errors", errors[kept], 0)
    figure("bits", (last - first) // 2, 0)

    # Take the energy over the PRBS at the receiver pads, per bit at 1 Gb/s
    prbs_start = arrival + sequence.prbs_start * UI
    prbs_stop = prbs_start + sequence.prbs_length * UI
    powers = {name: -corner.vdd * wave[f"i(vsup_{name})"] for name in lanedeck.BLOCK_SUPPLIES}
    energy = measure.energy(time, powers, prbs_start, prbs_stop, sequence.prbs_length // 2)
    figure("energy_pj_per_bit", energy * 1e12, 3)
    for name, joules in measure.energy_breakdown(time, powers, prbs_start, prbs_stop).items():
        figure(f"power_{name}_mw", joules / (prbs_stop - prbs_start) * 1e3, 3)

    log(f"cpu: half-speed lane bench total {cpu_total:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"lane_half: {error}", file=sys.stderr)
        sys.exit(1)
