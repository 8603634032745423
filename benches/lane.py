#!/usr/bin/env python3
# Lane bench

import argparse
import concurrent.futures
import contextlib
import io
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import fingers, lanecompare, lanedeck, lanemeasure, logicsim, measure, modelparams  # noqa: E402
from rawhide import modelruns, padwave, spice, stimulus, trainplot  # noqa: E402

UI = stimulus.UI
STANDIN_DIR = Path(__file__).resolve().parent / "standin"
GENERATOR = "benches/lane.py"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*\S")

# Training on the model
# Lane 0 of the two-die testbench has no skew at this seed, and it trains on params with no
# slicer offset, noise or jitter, so it stands for the transistor lane.
TRAINING_CASE = "train_full"
TRAINING_SEED = 1

# Figures printed more than once on purpose, the lower and the upper settled peak
REPEATED_FIGURES = ("vod_mv",)

# Window-edge sweeps
# With --edges the bench makes them instead of the lane run. Each edge's codes are steps of the
# code pins in one transient that starts at the trained code, and the two transients run side
# by side.
EDGE_JOBS = 2

# Move the code pins this long after the word clock edge that captures a code's first settle
# word. At tt the first bit of a word reaches the receiver pads up to 2 ns after its capture
# edge, so the bits before the settle words are still read at the old code, and the line has
# about 7 ns to settle before the first read bit.
CODE_STEP_DELAY = 2.2e-9

# One-code steps near an edge, a hand run outside sign-off
# signoff sim passes no options to a bench, so the codes can also come from this variable, which
# the bench reads only when it is set. Each step reads 64 bits, as the earlier one-run-a-code
# form did, because a sample on the edge of the eye may fail on a few patterns only.
STEP_CODES_VARIABLE = "LANE_EDGE_CODES"
STEP_READ_WORDS = 8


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


class TrainingError(RuntimeError):
    pass


class FigureNames:
    """Names printed as figures, so that no name reaches signoff twice by accident."""

    def __init__(self, repeated=()):
        self.repeated = set(repeated)
        self.seen = set()

    def add(self, name):
        if name in self.seen and name not in self.repeated:
            raise ValueError(f"figure {name} printed twice")
        self.seen.add(name)

    def scan(self, text):
        for line in text.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                self.add(match.group(1))

    def figure(self, name, value, digits=2):
        self.add(name)
        print(f"{name} = {value:.{digits}f}", flush=True)


class Tee(io.TextIOBase):
    """Copy of everything written to a stream, kept as text."""

    def __init__(self, stream):
        self.stream = stream
        self.parts = []

    def write(self, text):
        self.stream.write(text)
        self.parts.append(text)
        return len(text)

    def flush(self):
        self.stream.flush()

    def text(self):
        return "".join(self.parts)


def trained_code(log_path, lane=0):
    """Trained code and passing window of one lane from a training case's log."""
    try:
        windows = trainplot.read_windows(log_path)
    except trainplot.TrainPlotError as error:
        raise TrainingError(str(error)) from error
    if lane not in windows:
        raise TrainingError(f"{log_path}: no report of lane {lane}")
    code, low, high = windows[lane]
    if not low <= code <= high:
        raise TrainingError(f"{log_path}: lane {lane} code {code} lies outside its window {low} to {high}")
    return code, low, high


def at_temperature(params, values, temperature):
    """Figure at TEMPERATURE, linear between the cold, corner and hot figures.

    Where the corner's temperature is one of the ends, its figure is the same run's, and only the
    ends are used, as in modelparams.sample_delay.
    """
    temperatures = np.asarray(params["temperatures_c"], dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise ValueError("a figure needs one finite value at each of three temperatures")
    if not temperatures[0] <= temperature <= temperatures[2]:
        raise ValueError(f"{temperature:g} C lies outside the params' {temperatures[0]:g} to {temperatures[2]:g} C")
    keep = [0, 2] if temperatures[1] in (temperatures[0], temperatures[2]) else [0, 1, 2]
    return float(np.interp(temperature, temperatures[keep], values[keep]))


def planned_offsets(sample_e, sample_o):
    """Sample of each slicer less the middle of its bit, from clock path less sampling instant.

    A data edge crosses the pad together with the forwarded clock's edge, so a slicer samples the
    middle of its bit when its clock path less its sampling instant is half a UI, modulo one UI.
    Both slicers are referred to the same copy.
    """
    sample_e = float(sample_e)
    sample_o = float(sample_o)
    if not (np.isfinite(sample_e) and np.isfinite(sample_o)):
        raise ValueError("a sample delay is not a number")
    copy = round(0.5 * (sample_e + sample_o - UI) / UI)
    return sample_e - UI / 2 - copy * UI, sample_o - UI / 2 - copy * UI


def model_sampling(params, code, temperature):
    """Clock path, sampling instant, sample delay and planned offset of each slicer on the model, in s."""
    if not 0 <= code < modelparams.CODES:
        raise ValueError(f"code {code} lies outside 0 to {modelparams.CODES - 1}")
    result = {}
    for chain in "eo":
        tables = [params[f"clock_{chain}_ps_{name}"][code] for name in modelparams.TEMPERATURE_NAMES]
        clock = at_temperature(params, tables, temperature) * 1e-12
        instant = at_temperature(params, params[f"instant_{chain}_ps"], temperature) * 1e-12
        sample = modelparams.sample_delay(params, chain, code, temperature) * 1e-12
        if abs(clock - instant - sample) > 0.01e-12:
            raise ValueError(f"chain {chain}: clock path less instant differs from the sample delay")
        result[chain] = {"clock": clock, "instant": instant, "sample": sample}
    offsets = planned_offsets(result["e"]["sample"], result["o"]["sample"])
    for chain, offset in zip("eo", offsets):
        result[chain]["offset"] = offset
    return result


def transmit_figures(time, wave, sequence, origin, vdd):
    """Figures at the transmitter pads and the energy over the PRBS, as (name, value, digits).

    ORIGIN is the start of bit 0 at the pads. The swing and common mode are taken over the
    marker, the burst and the PRBS, the duty distortion over the burst without its first and
    last bit, and the energy over the PRBS.
    """
    tx_diff = wave["v(txp)"] - wave["v(txn)"]
    tx_common = 0.5 * (wave["v(txp)"] + wave["v(txn)"])
    first, last = sequence.marker_start, sequence.prbs_start + sequence.prbs_length
    measured_bits = sequence.bits[first:last]
    measured_origin = origin + first * UI
    vod_low, vod_high = measure.vod(time, tx_diff, measured_bits, measured_origin, UI)
    vcm_error = measure.vcm_error(time, tx_common, measured_bits, measured_origin, UI, vref=0.6)
    burst_start = origin + (sequence.burst_start + 1) * UI
    burst_stop = origin + (sequence.burst_start + sequence.burst_length - 1) * UI
    dcd = measure.dcd(time, tx_diff, burst_start, burst_stop)
    figures = [("vod_mv", vod_low * 1e3, 2), ("vod_mv", vod_high * 1e3, 2), ("vcm_error_mv", vcm_error * 1e3, 2),
               ("dcd_ps", dcd * 1e12, 2)]

    prbs_start = origin + sequence.prbs_start * UI
    prbs_stop = prbs_start + sequence.prbs_length * UI
    powers = {name: -vdd * wave[f"i(vsup_{name})"] for name in lanedeck.BLOCK_SUPPLIES}
    breakdown = measure.energy_breakdown(time, powers, prbs_start, prbs_stop)
    energy = measure.energy(time, powers, prbs_start, prbs_stop, sequence.prbs_length)
    figures.append(("energy_pj_per_bit", energy * 1e12, 3))
    for name, joules in breakdown.items():
        figures.append((f"power_{name}_mw", joules / (prbs_stop - prbs_start) * 1e3, 3))
    return figures


def run_decks(runs, jobs):
    """Run the decks side by side, JOBS at a time, as {name: (CPU s, wall s)}.

    RUNS holds (name, workdir, deck text), and each deck writes lane.raw into its own workdir.
    Every run is waited for before the first failure is raised.
    """
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(spice.run_deck, deck, folder, "lane"): name for name, folder, deck in runs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                _, cpu, wall = future.result()
            except (spice.SpiceError, OSError) as error:
                log(f"run {name} failed: {error}")
                failures.append(error)
                continue
            log(f"cpu: run {name} {cpu:.1f} s ({wall:.1f} s wall)")
            results[name] = (cpu, wall)
    if failures:
        raise failures[0]
    return results


def edge_sweeps(plan):
    """Window-edge runs of each edge in the order of the plan, as {edge: [(code, edge, outside)]}."""
    sweeps = {}
    for run in plan:
        sweeps.setdefault(run[1], []).append(run)
    return sweeps


def step_codes(text, codes=modelparams.CODES):
    """Codes of the one-code steps from a comma-separated list, in the order given."""
    found = []
    for part in text.split(","):
        part = part.strip()
        if not part.isdigit():
            raise ValueError(f"edge codes: {part!r} in {text!r} is not a code")
        code = int(part)
        if code >= codes:
            raise ValueError(f"edge codes: {code} lies outside 0 to {codes - 1}")
        if code in found:
            raise ValueError(f"edge codes: {code} is given twice")
        found.append(code)
    return found


def corner_listed(text, corner):
    """Whether CORNER is one of the comma-separated names in TEXT."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    if any(not re.fullmatch(r"\w+", name) for name in names):
        raise ValueError(f"corner list {text!r} holds a name that is not a word")
    return corner in names


def requested_steps(option, edges, environ=os.environ):
    """Codes of the one-code steps from --edge-codes, else from the variable when it is set, or None."""
    text = option if option is not None else environ.get(STEP_CODES_VARIABLE)
    if text is None:
        return None
    if not edges:
        raise ValueError(f"--edge-codes (or ${STEP_CODES_VARIABLE}) needs --edges")
    return step_codes(text)


def step_plan(steps, low, high):
    """One-code steps as (code, edge, outside) against the window LOW to HIGH, each code taken at
    the edge nearer to it, and the sweep that sends them."""
    if not steps:
        raise ValueError("edge codes: no code given")
    if not low <= high:
        raise ValueError(f"window {low} to {high} is empty")
    plan = []
    for code in steps:
        edge = "low" if abs(code - low) <= abs(code - high) else "high"
        plan.append((code, edge, not low <= code <= high))
    return plan, stimulus.sweep_sequence(len(plan), read_words=STEP_READ_WORDS)


def sweep_results(wave, sweep, runs, step_times, capture, vdd, names, figure="window_edge_errors"):
    """Errors of each code of one sweep read as on the window, as (code, outside, errors), and the
    errors of the reference bits at the trained code."""
    sequence = sweep.sequence
    if not len(runs) == len(sweep.spans) == len(step_times):
        raise lanecompare.CompareError(f"{len(runs)} codes, {len(sweep.spans)} spans and {len(step_times)} steps")
    time = lanecompare.wave_trace(wave, "time")
    rx_diff = lanecompare.wave_trace(wave, "v(rxp)") - lanecompare.wave_trace(wave, "v(rxn)")
    arrival = lanecompare.rx_arrival(time, rx_diff, sequence, capture)
    decisions = lanecompare.slicer_decisions(time, wave, vdd)

    # Read the phases at the trained code, before the first step
    reference = lanecompare.decisions_before(decisions, step_times[0])
    phases = lanecompare.read_phases(reference, sequence, arrival)
    first, last = sequence.marker_start, sequence.prbs_start + sequence.prbs_length
    reference_errors, settled, _ = lanecompare.window_errors(reference, phases, sequence, arrival, first, last)
    for chain, (phase, _) in phases.items():
        log(f"window edges: slicer {chain} clocked {phase * 1e12:.1f} ps after the start of its bit "
            f"at the trained code")
    log(f"window edges: {reference_errors} errors and {settled} settled bits of {last - first} "
        f"at the trained code")

    # Read each code over its own bits
    results = []
    for (code, edge, outside), (_, first, last), step in zip(runs, sweep.spans, step_times):
        spreads = lanecompare.sample_spread(decisions, phases, arrival, first, last)
        lead = arrival + first * UI - step
        log(f"window edges: code {code} set {lead * 1e9:.2f} ns before its first read bit, clock edges "
            f"spread {spreads['e'] * 1e12:.1f} and {spreads['o'] * 1e12:.1f} ps over its bits")
        if max(spreads.values()) > lanecompare.SETTLED_SPREAD:
            raise lanecompare.CompareError(f"code {code}: the slicer clocks have not settled over bits "
                                           f"{first} to {last}")
        errors, settled, moves = lanecompare.window_errors(decisions, phases, sequence, arrival, first, last)
        side = "outside" if outside else "inside"
        agrees = outside == (errors > 0)
        log(f"window edges: code {code}, {side} the {edge} edge, samples moved {moves['e'] * 1e12:.1f} and "
            f"{moves['o'] * 1e12:.1f} ps from the trained code, {errors} errors and {settled} settled bits "
            f"of {last - first}, {'as the model has it' if agrees else 'against the model'}")
        names.figure(f"{figure}_code{code}", errors, 0)
        results.append((code, outside, errors))
    return results, reference_errors


def code_step_times(edges, sweep):
    """Times at which the code pins move to each code of SWEEP, from the word clock EDGES."""
    if len(edges) < len(sweep.sequence.words) + 1:
        raise ValueError(f"{len(edges)} word clock edges for {len(sweep.sequence.words)} words")
    return [edges[step_word + 1] + CODE_STEP_DELAY for step_word, _, _ in sweep.spans]


@dataclass
class EdgeRuns:
    """Window-edge sweeps written as decks, with what reading them back needs."""
    sweeps: dict
    edges: list
    step_times: dict
    decks: list
    cpu: float


def edge_decks(corner, workdir, netlist_text, code, low, high, steps=None):
    """Decks of the window-edge sweeps around the trained window, after their own txclk run.

    STEPS, when given, holds the codes of one more sweep of one-code steps, queued after the
    sweeps of the two edges.
    """
    plan = lanecompare.edge_codes(low, high)
    log("window edges: codes " + ", ".join(f"{c} ({'outside' if o else 'inside'} the {e} edge)"
                                           for c, e, o in plan))
    sweeps = {edge: (runs, stimulus.sweep_sequence(len(runs))) for edge, runs in edge_sweeps(plan).items()}
    if steps:
        sweeps["steps"] = step_plan(steps, low, high)
        log("window edges: one-code steps " + ", ".join(
            f"{c} ({'outside' if o else 'inside'} the {e} edge)" for c, e, o in sweeps["steps"][0]) +
            f", {STEP_READ_WORDS * stimulus.WORD_BITS} bits read at each")

    # Time the sweeps from the word clock
    longest = max(len(sweep.sequence.words) for _, sweep in sweeps.values())
    edges, cpu = lanedeck.word_clock_edges(corner, workdir / "txclk_edges", netlist_text, longest + 8)
    log(f"cpu: txclk phase run of the window-edge sweeps {cpu:.1f} s")

    # Write one deck for each sweep
    decks = []
    step_times = {}
    for name, (runs, sweep) in sweeps.items():
        step_times[name] = code_step_times(edges, sweep)
        words = len(sweep.sequence.words)
        stop = edges[words] + stimulus.WORD_PERIOD
        code_steps = [(time, run[0]) for time, run in zip(step_times[name], runs)]
        label = "one-code steps" if name == "steps" else f"{name} edge"
        log(f"window edges: {label}, code {code} then " + ", ".join(
            f"{value} at {time * 1e9:.2f} ns" for time, value in code_steps) +
            f", {len(sweep.sequence.bits)} bits, {stop * 1e9:.1f} ns")
        deck = lanedeck.lane_deck(corner, sweep.sequence, edges, code, stop, netlist_text=netlist_text,
                                  code_steps=code_steps)
        run_name = name if name == "steps" else f"{name}_edge"
        decks.append((run_name, workdir / "edges" / name, deck))
    return EdgeRuns(sweeps, edges, step_times, decks, cpu)


def edge_figures(corner, workdir, runs, names):
    """Read every sweep of RUNS against the model's window and print the figures."""
    results = []
    reference_errors = 0
    for name, (plan, sweep) in runs.sweeps.items():
        wave = spice.read_raw(workdir / "edges" / name / "lane.raw")
        capture = runs.edges[sweep.sequence.marker_start // stimulus.WORD_BITS + 1]
        figure = "window_edge_step_errors" if name == "steps" else "window_edge_errors"
        found, errors = sweep_results(wave, sweep, plan, runs.step_times[name], capture, corner.vdd, names, figure)
        if name == "steps":
            names.figure("window_edge_step_reference_errors", errors, 0)
            names.figure("window_edge_step_misses", lanecompare.window_edge_misses(found), 0)
            continue
        results += found
        reference_errors += errors
    names.figure("window_edge_reference_errors", reference_errors, 0)
    names.figure("window_edge_runs", len(results), 0)
    names.figure("window_edge_misses", lanecompare.window_edge_misses(results), 0)


def sweep_cpu(timings, runs):
    """CPU seconds of the sweeps of RUNS among the timings of run_decks, with a log line."""
    sweeps = [timings[name] for name, _, _ in runs.decks]
    log(f"cpu: window-edge sweeps {sum(cpu for cpu, _ in sweeps):.1f} s, the longest "
        f"{max(wall for _, wall in sweeps):.1f} s wall")
    return sum(cpu for cpu, _ in sweeps)


def run_edges(corner, workdir, netlist_text, code, low, high, jobs, names, steps=None):
    """Window-edge sweeps alone and their figures, and the CPU seconds."""
    runs = edge_decks(corner, workdir, netlist_text, code, low, high, steps)
    cpu = runs.cpu + sweep_cpu(run_decks(runs.decks, jobs), runs)
    edge_figures(corner, workdir, runs, names)
    return cpu


def params_from_blocks(corner, workdir, netlist_text, names, jobs=None):
    """Block runs of the lane's run list written as its params file, the file's path and the CPU seconds."""
    # Run only what training at the corner's temperature reads
    # The model bench measures the drift. This file holds the corner's tables at every temperature.
    tee = Tee(sys.stdout)
    with contextlib.redirect_stdout(tee):
        params, sources, cpu = modelruns.block_runs(corner, workdir / "blocks", netlist_text, jobs=jobs, runs="lane")
    names.scan(tee.text())
    path = workdir / "params.txt"
    modelparams.write_params(path, params, corner.name, GENERATOR, sources)
    for name, seconds in cpu.items():
        log(f"cpu: {name} {seconds:.1f} s")
    log(f"cpu: block runs {sum(cpu.values()):.1f} s, params written to {path}")
    return path, sum(cpu.values())


def train(params_path, workdir, names, case=TRAINING_CASE):
    """Trained code and window of lane 0 from a training case on the model, and the CPU seconds."""
    # Train on a copy of the params with no slicer offset, noise or jitter, as the transistor lane's
    # transient has none, so that the model lane's window stands for this lane's
    workdir.mkdir(parents=True, exist_ok=True)
    training_params = workdir / "params_training.txt"
    modelparams.without_random_errors(params_path, training_params, GENERATOR)
    log(f"training: on {training_params}, the params with " + ", ".join(modelparams.RANDOM_NAMES) + " set to 0")

    # Train in Icarus, whose compile costs a second where Verilator's costs about 300 CPU s for one case
    log("training: compiling the two-die testbench in Icarus")
    build = logicsim.compile_bench(workdir / "build", simulator="icarus", parameters={"SEED": TRAINING_SEED})
    log(f"cpu: Icarus compile {build.cpu:.1f} s")
    result = logicsim.run_case(build, case, params_path=training_params, workdir=workdir)
    log(f"cpu: case {case} {result.cpu:.1f} s")
    if not result.passed:
        raise TrainingError(f"case {case} failed on the model: {result.reason}, see {result.log}")
    code, low, high = trained_code(result.log)
    if "training_word_clocks" in result.figures:
        names.figure("training_word_clocks", result.figures["training_word_clocks"], 0)
    return code, low, high, build.cpu + result.cpu


def main():
    parser = argparse.ArgumentParser(description="whole transistor lane at one corner on the code trained on the model")
    parser.add_argument("--standin", default="", help="comma-separated cells replaced by stand-ins")
    parser.add_argument("--code", type=int, help="deskew code instead of the trained one")
    parser.add_argument("--params", metavar="PATH", type=Path,
                        help="take the params from PATH instead of the block runs, outside sign-off")
    parser.add_argument("--block-jobs", type=int, default=modelruns.BLOCK_JOBS,
                        help="block runs side by side")
    parser.add_argument("--edges", action="store_true",
                        help="run the window-edge sweeps instead of the lane run")
    parser.add_argument("--edge-jobs", type=int, default=EDGE_JOBS,
                        help="window-edge sweeps side by side")
    parser.add_argument("--edges-at", metavar="CORNERS", default="",
                        help="comma-separated corners at which the lane run has the window-edge sweeps "
                             "beside it")
    parser.add_argument("--edge-codes", metavar="CODES",
                        help="with --edges, one-code steps near an edge in one more transient, outside "
                             f"sign-off, for example 48,49,50 (default ${STEP_CODES_VARIABLE} when set)")
    args = parser.parse_args()

    corner = spice.corner_from_env()
    workdir = corner.workdir
    standins = [name for name in args.standin.split(",") if name]
    log(f"lane at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C")
    if standins:
        netlist_text = netlist_with_standins(corner, standins)
        log("stand-ins: " + ", ".join(standins))
    else:
        netlist_text, merged = fingers.read_netlist(corner)
        log(f"netlist: {merged}")
    if args.code is not None and not 0 <= args.code < modelparams.CODES:
        raise ValueError(f"--code must lie in 0 to {modelparams.CODES - 1}")
    if args.edge_jobs < 1 or args.block_jobs < 1:
        raise ValueError("--edge-jobs and --block-jobs must be at least 1")
    edges_here = corner_listed(args.edges_at, corner.name)
    if (args.edges or edges_here) and args.code is not None:
        raise ValueError("--edges and --edges-at need the window trained on the model, not --code")
    steps = requested_steps(args.edge_codes, args.edges)
    if steps is not None:
        log(f"one-code steps at codes {', '.join(map(str, steps))}, a hand run outside sign-off")
    names = FigureNames(REPEATED_FIGURES)
    figure = names.figure
    cpu_total = 0.0

    # Run the blocks and write the params
    # The block runs print figures of their own, which are checked against the lane's names.
    if args.params:
        params_path = args.params.resolve()
        log(f"params from {params_path}, no block runs")
    else:
        params_path, cpu = params_from_blocks(corner, workdir, netlist_text, names, args.block_jobs)
        cpu_total += cpu
    params = modelparams.read_params(params_path)
    if params["temperatures_c"][1] != corner.temp:
        raise ValueError(f"the params are for {params['temperatures_c'][1]:g} C, the corner runs at {corner.temp:g} C")

    # Train the logic on the model
    if args.code is None:
        code, low, high, cpu = train(params_path, workdir / "training", names)
        cpu_total += cpu
        log(f"training: lane 0 trained to code {code}, window {low} to {high}")
        figure("deskew_window_low", low, 0)
        figure("deskew_window_high", high, 0)
    else:
        code = args.code
        log(f"deskew code {code} given on the command line, no training")
    figure("deskew_code", code, 0)

    # Run the window-edge sweeps alone
    if args.edges:
        cpu_total += run_edges(corner, workdir, netlist_text, code, low, high, args.edge_jobs, names, steps)
        log(f"cpu: window-edge bench total {cpu_total:.1f} s")
        return 0

    # Place the model's samples at that code
    model = model_sampling(params, code, corner.temp)
    for chain in "eo":
        figure(f"model_clock_path_{chain}_ps", model[chain]["clock"] * 1e12)
        figure(f"model_instant_{chain}_ps", model[chain]["instant"] * 1e12)
        figure(f"model_sample_delay_{chain}_ps", model[chain]["sample"] * 1e12)
        figure(f"model_sample_offset_{chain}_ps", model[chain]["offset"] * 1e12)

    # Measure the model's eye over the PRBS of the lane sequence
    sequence = stimulus.lane_sequence()
    model_time, model_volts = padwave.pad_waveform(sequence.bits, params_path, workdir / "padwave")
    model_eye = padwave.sequence_eye(model_time, model_volts, sequence)
    figure("model_eye_width_ui", model_eye["width_s"] / UI, 4)
    figure("model_eye_height_mv", model_eye["height_v"] * 1e3)

    # Run the whole lane
    words = len(sequence.words)
    edges, cpu = lanedeck.word_clock_edges(corner, workdir / "txclk", netlist_text, words + 8)
    log(f"cpu: txclk phase run {cpu:.1f} s")
    cpu_total += cpu
    stop = edges[words] + 4 * stimulus.WORD_PERIOD
    log(f"lane: {len(sequence.bits)} bits, {words} words, {stop * 1e9:.1f} ns")
    runs = [("lane", workdir, lanedeck.lane_deck(corner, sequence, edges, code, stop, netlist_text=netlist_text))]

    # Run the window-edge sweeps beside the lane run where this bench judges them
    # They share its block runs and training, and they start with it rather than after every row.
    sweeps = None
    if edges_here:
        sweeps = edge_decks(corner, workdir, netlist_text, code, low, high)
        cpu_total += sweeps.cpu
        runs += sweeps.decks
    timings = run_decks(runs, 1 + (args.edge_jobs if sweeps else 0))
    cpu, wall = timings["lane"]
    cpu_total += cpu
    if sweeps:
        cpu_total += sweep_cpu(timings, sweeps)
    log(f"cpu: lane run {cpu:.1f} s ({wall:.1f} s wall) for {len(sequence.bits)} bits")
    figure("lane_cpu_s_per_bit", cpu / len(sequence.bits))
    wave = spice.read_raw(workdir / "lane.raw")
    time = wave["time"]
    vdd = corner.vdd

    # Compare the bits
    words_in = lanemeasure.received_words(time, wave, vdd)
    slicer_bits, _ = lanemeasure.slicer_stream(time, wave, vdd)
    for name, value in lanecompare.stream_figures(words_in, slicer_bits, sequence).items():
        figure(name, value, 0)

    # Measure at the transmitter pads and the energy over the PRBS
    capture = edges[sequence.marker_start // stimulus.WORD_BITS + 1]
    tx_diff = wave["v(txp)"] - wave["v(txn)"]
    origin = lanemeasure.transmit_origin(time, tx_diff, sequence, capture)
    for name, value, digits in transmit_figures(time, wave, sequence, origin, vdd):
        figure(name, value, digits)

    # Measure the eye at the receiver pads
    rx_diff = wave["v(rxp)"] - wave["v(rxn)"]
    figures, lane = lanecompare.receiver_eye(time, rx_diff, sequence, origin, capture)
    for name, value in figures.items():
        figure(name, value, 4 if name.endswith("_ui") else 2)
    eye = lane["eye"]

    # Compare the eye and the pad waveform with the model's over the burst and the PRBS
    # Both are placed by the bits sent, the lane's by the marker's arrival at its receiver pads.
    log(f"eye width: model {model_eye['width_s'] / UI:.4f} UI, transistors {eye['width_s'] / UI:.4f} UI")
    log(f"eye height: model {model_eye['height_v'] * 1e3:.2f} mV, transistors {eye['height_v'] * 1e3:.2f} mV")
    figures, rms, swing = lanecompare.model_figures(model_time, model_volts, model_eye, time, rx_diff, lane, sequence)
    log(f"pad waveform: model against transistors {rms * 1e3:.2f} mV rms over bits {sequence.burst_start} to "
        f"{sequence.prbs_start + sequence.prbs_length - 1}, the lane's settled swing {swing * 1e3:.1f} mV")
    for name, value in figures.items():
        figure(name, value)

    # Place the lane's clock edges against the eye
    # The lane's sample is taken as its clock edge less the model's instant, so the log lines below
    # hold the model's instant on both sides and compare only the clock paths and the eye's
    # place. The window-edge sweeps test the sampling point on transistors.
    forwarded = wave["v(frxp)"] - wave["v(frxn)"]
    clocks = {chain: wave[f"v(clk{chain})"] for chain in "eo"}
    figures, chains = lanecompare.clock_placement(time, forwarded, clocks, vdd, lane, model)
    for name, value in figures.items():
        figure(name, value)
    for chain, placed in chains.items():
        log(f"slicer {chain}: clock path {model[chain]['clock'] * 1e12:.1f} ps on the model, "
            f"{placed['clock_path'] * 1e12:.1f} ps in the lane; sample against the bit's middle "
            f"{model[chain]['offset'] * 1e12:.1f} ps on the model, {placed['offset'] * 1e12:.1f} ps in the lane")
        log(f"slicer {chain}: planned offset less the lane's, both with the model's instant, "
            f"{(model[chain]['offset'] - placed['offset']) * 1e12:.2f} ps")

    lanemeasure.plot_eye(workdir / "eye.png", time, rx_diff, lane["start"], lane["stop"], eye["centre_s"], eye)
    log(f"eye plot written to {workdir / 'eye.png'}")

    # Read the window-edge sweeps
    if sweeps:
        edge_figures(corner, workdir, sweeps, names)

    log(f"cpu: lane bench total {cpu_total:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
