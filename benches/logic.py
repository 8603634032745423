#!/usr/bin/env python3
# Logic bench

import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawhide import logicsim, trainplot  # noqa: E402
from rawhide.logicsim import LogicSimError  # noqa: E402

PARAMS = ROOT / "model" / "params" / "tt.txt"
SYNTHETIC_PARAMS = ROOT / "tests" / "cases" / "lane_params_synthetic.txt"

# Cases and their simulator
# Icarus runs the model about fifty times slower than Verilator (a training of 2700 word clocks
# took 138 CPU s against 2.5), so only the case that stops before the lanes run stays in Icarus.
CASES = [
    ("train_full", "verilator"),
    ("train_half", "verilator"),
    ("dead_lane", "verilator"),
    ("narrow_lane", "verilator"),
    ("window_three_codes", "verilator"),
    ("window_four_codes", "verilator"),
    ("no_clock", "icarus"),
    ("two_bad_lanes", "verilator"),
    ("lost_repair", "verilator"),
    ("spare_fails", "verilator"),
    ("resume_full_hot", "verilator"),
    ("resume_full_cold", "verilator"),
    ("resume_half_hot", "verilator"),
    ("resume_half_cold", "verilator"),
    ("divider_phase", "verilator"),
    ("fifo_wander", "verilator"),
    ("sideband_latency", "verilator"),
    ("both_sides", "verilator"),
    ("retrain_pending", "verilator"),
    ("retrain_in_idle", "verilator"),
    ("lane_and_spare_dead", "verilator"),
    ("timeout_wake", "verilator"),
    ("timeout_clock_check", "verilator"),
    ("timeout_sweep", "verilator"),
    ("timeout_repair", "verilator"),
    ("timeout_align", "verilator"),
    ("timeout_data_start", "verilator"),
    ("timeout_idle", "verilator"),
    ("timeout_resume", "verilator"),
    ("fallback_prbs31_half", "verilator"),
    ("registers_in_training", "verilator"),
    ("resume_prbs15_full", "verilator"),
    ("resume_prbs15_half", "verilator"),
    ("resume_prbs31_full", "verilator"),
    ("resume_prbs31_half", "verilator"),
    ("resume_drift_full_hot", "verilator"),
    ("resume_drift_full_cold", "verilator"),
    ("resume_drift_half_hot", "verilator"),
    ("resume_drift_half_cold", "verilator"),
    ("resume_skew_step", "verilator"),
    ("lane_dies_in_idle", "verilator"),
    ("lane_dies_in_search", "verilator"),
    ("lane15_both_sides", "verilator"),
    ("half_then_full", "verilator"),
]

# Resume cases whose worst count is held to the specification's 256 word clocks: PRBS7, 15 and
# 31 at both rates, both drift directions, and the forced drift of the clock path and of one
# lane's skew
RESUME_SET = [
    "resume_full_hot", "resume_full_cold", "resume_half_hot", "resume_half_cold",
    "resume_prbs15_full", "resume_prbs15_half", "resume_prbs31_full", "resume_prbs31_half",
    "resume_drift_full_hot", "resume_drift_full_cold", "resume_drift_half_hot",
    "resume_drift_half_cold", "resume_skew_step",
]

SEED = 1


PRINT_LOCK = threading.Lock()


def log(message):
    with PRINT_LOCK:
        sys.stdout.write(message + "\n")
        sys.stdout.flush()


def run_reset(workdir):
    """Icarus reset test of one die: the unknown outputs, the CPU seconds and the parsed result."""
    sources = logicsim.read_file_list(ROOT / "logic" / "files.f")
    sources += [ROOT / "tb" / "die_clocks.sv", ROOT / "tb" / "reset_tb.sv"]
    build = logicsim.compile_bench(workdir / "reset", "icarus", top="reset_tb", sources=sources)
    result = logicsim.run_case(build, "reset")
    if "unknown_outputs" not in result.figures:
        raise LogicSimError(f"reset test printed no unknown_outputs, see {result.log}")
    return int(result.figures["unknown_outputs"]), build.cpu + result.cpu, result


def bench_figures(cases, results, errors, reset=None):
    """Figures of the bench as (name, value) pairs in the order printed.

    A failed reset test counts as a failure besides its unknown outputs. The worst resume count
    is left out when a case of the resume set did not pass or printed no count, so its row fails.
    """
    figures = []
    for name, _ in cases:
        if name in results and "resume_word_clocks" in results[name].figures:
            figures.append((f"resume_word_clocks_{name}", results[name].figures["resume_word_clocks"]))
    try:
        figures.append(("resume_worst_word_clocks", logicsim.worst_resume(results, RESUME_SET)))
    except LogicSimError as exc:
        log(f"logic: resume_worst_word_clocks not printed, {exc}")
    failures = sum(1 for result in results.values() if not result.passed) + len(errors)
    if reset is not None and not reset.passed:
        failures += 1
    figures.append(("failures", failures))
    figures.append(("cases", len(results)))
    if reset is not None:
        figures.append(("unknown_outputs", int(reset.figures["unknown_outputs"])))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Two-die logic bench and the reset test")
    parser.add_argument("--cases", help="comma-separated cases (default: every case)")
    parser.add_argument("--simulator", choices=logicsim.SIMULATORS,
                        help="one simulator for every case (default: each case's own)")
    parser.add_argument("--jobs", type=int, default=1, help="cases run at once (default 1)")
    parser.add_argument("--workdir", help="work folder (default: $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()

    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cases = CASES
    if args.cases:
        wanted = args.cases.split(",")
        unknown = set(wanted) - {name for name, _ in CASES}
        if unknown:
            log(f"logic: unknown cases {', '.join(sorted(unknown))}")
            return 2
        cases = [case for case in CASES if case[0] in wanted]
    if args.simulator:
        cases = [(name, args.simulator) for name, _ in cases]

    # Parameters of the lanes
    params = PARAMS if PARAMS.is_file() else SYNTHETIC_PARAMS
    if not params.is_file():
        log(f"logic: missing params file {params}")
        return 1
    log(f"logic: lane parameters from {params.relative_to(ROOT)}")

    errors = []
    cpu = {}

    # Reset test
    reset = None
    try:
        unknown_outputs, reset_cpu, reset = run_reset(workdir)
        log(f"logic: reset test {'PASS' if reset.passed else 'FAIL'}, {unknown_outputs} unknown "
            f"outputs, {reset_cpu:.1f} CPU s")
    except LogicSimError as exc:
        errors.append(f"reset: {exc}")
        log(f"logic: reset test ERROR {exc}")

    # Compile each simulator once, Verilator at the level for its number of cases
    builds = {}
    for simulator in sorted({simulator for _, simulator in cases}):
        served = sum(1 for _, other in cases if other == simulator)
        level = logicsim.build_level(served) if simulator == "verilator" else None
        log(f"logic: compiling for {simulator}" + (f" at {level}" if level else ""))
        try:
            builds[simulator] = logicsim.compile_bench(workdir / simulator, simulator,
                                                       parameters={"SEED": SEED}, level=level)
            cached = " (build cache)" if builds[simulator].cached else ""
            log(f"logic: compiled for {simulator} in {builds[simulator].cpu:.1f} CPU s{cached}")
        except LogicSimError as exc:
            builds[simulator] = exc
            log(f"logic: compile for {simulator} ERROR {exc}")

    # Run the cases
    def run(case):
        name, simulator = case
        build = builds[simulator]
        if isinstance(build, LogicSimError):
            raise LogicSimError(f"not compiled: {build}")
        log(f"logic: running {name} in {simulator}")
        return logicsim.run_case(build, name, params, workdir / "cases" / name)

    results = {}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {case[0]: pool.submit(run, case) for case in cases}
        for name, _ in cases:
            try:
                results[name] = futures[name].result()
            except LogicSimError as exc:
                errors.append(f"{name}: {exc}")
                log(f"case {name}: ERROR {exc}")
                continue
            result = results[name]
            cpu[name] = result.cpu
            verdict = "PASS" if result.passed else f"FAIL {result.reason}"
            log(f"case {name}: {verdict}, {result.cpu:.1f} CPU s")
            for check, ok, detail in result.checks:
                if not ok:
                    log(f"  check {check}: {detail}")

    # Plot the passing windows of the full-rate training
    if "train_full" in results:
        try:
            windows = trainplot.read_windows(results["train_full"].log)
            plot = workdir / "training_windows.png"
            trainplot.plot_windows(windows, plot, f"Training at full rate on the model ({params.name}), seed {SEED}")
            log(f"logic: passing windows of train_full plotted in {plot}")
        except trainplot.TrainPlotError as exc:
            errors.append(f"train_full windows: {exc}")
            log(f"logic: train_full windows ERROR {exc}")

    # Figures
    for name, value in bench_figures(cases, results, errors, reset):
        log(f"{name} = {value:.0f}")
    log(f"logic: {sum(cpu.values()):.1f} CPU s in the cases")
    if errors:
        log(f"logic: {len(errors)} simulations could not run")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
