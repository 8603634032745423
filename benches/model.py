#!/usr/bin/env python3
# Model bench

import argparse
import importlib
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import fingers, modelparams, modelruns, spice  # noqa: E402
from rawhide.datapath import SamplingError  # noqa: E402

GENERATOR = "benches/model.py"

# Code printed as the model's sampling phase
SHOWN_CODE = 68

# Resume cases of the two-die testbench
RESUME_CASES = {"full": ("resume_full_hot", "resume_full_cold"),
                "half": ("resume_half_hot", "resume_half_cold")}
RESUME_LIMIT = 256


def log(message):
    print(message, flush=True)


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}", flush=True)


def print_params(params):
    """Print every parameter as a figure."""
    for name in modelparams.NAMES:
        values = np.atleast_1d(np.asarray(params[name], dtype=float))
        if values.size == 1:
            figure(name, values[0], 3)
        elif name.startswith("clock_"):
            for code in modelparams.RULE_CODES:
                figure(f"{name}_{code}", values[code])
        elif name.startswith("step_"):
            figure(f"{name}_final", values[-1], 3)
            figure(f"{name}_samples", values.size, 0)
        else:
            for label, value in zip(modelparams.TEMPERATURE_NAMES, values):
                figure(f"{name}_{label}", value)


def resume_figures(results, cases=RESUME_CASES):
    """Worst resume count of each rate, or None where a case of the rate failed or printed no count."""
    from rawhide import logicsim
    worst = {}
    for rate, names in cases.items():
        try:
            worst[rate] = logicsim.worst_resume(results, names)
        except logicsim.LogicSimError as exc:
            log(f"resume_{rate}_word_clocks not printed: {exc}")
            worst[rate] = None
    return worst


def resume_counts(params_path, workdir):
    """Print the worst resume count of each rate from the two-die testbench.

    A case that fails or prints no count leaves its rate's figure out, so that its row is not
    met. A simulation that cannot run raises.
    """
    try:
        logicsim = importlib.import_module("rawhide.logicsim")
    except ModuleNotFoundError as exc:
        raise SamplingError(f"the resume cases cannot import rawhide/logicsim.py: {exc}") from exc
    # Build at seed 1, the testbench's default and the lane and logic benches' seed
    cases = [case for names in RESUME_CASES.values() for case in names]
    level = logicsim.build_level(len(cases))
    log(f"resume cases: compiling the two-die testbench in Verilator at {level}")
    build = logicsim.compile_bench(workdir / "build", simulator="verilator", parameters={"SEED": 1},
                                   level=level)
    log(f"resume cases: Verilator compile {build.cpu:.1f} CPU seconds{' (build cache)' if build.cached else ''}")
    results = {}
    for case in cases:
        result = logicsim.run_case(build, case, params_path=params_path, workdir=workdir / case)
        results[case] = result
        status = "PASS" if result.passed else f"FAIL {result.reason}"
        if "resume_word_clocks" not in result.figures:
            log(f"resume case {case}: no 64 good words after the wake, {status}, {result.cpu:.1f} CPU seconds")
            continue
        count = result.figures["resume_word_clocks"]
        log(f"resume case {case}: {count:.0f} word clocks, {status}, {result.cpu:.1f} CPU seconds")
        figure(f"{case}_word_clocks", count, 0)
    for rate, worst in resume_figures(results).items():
        if worst is not None:
            figure(f"resume_{rate}_word_clocks", worst, 0)


def margin(params_path, workdir):
    try:
        budget = importlib.import_module("rawhide.budget")
    except ModuleNotFoundError as exc:
        raise SamplingError(f"margin_ui cannot import rawhide/budget.py: {exc}") from exc
    return budget.margin_from_file(params_path, workdir=workdir)


def main():
    parser = argparse.ArgumentParser(description="block runs, params, resume cases and margin at one corner")
    parser.add_argument("--write-params", metavar="PATH", help="also write the params file to PATH")
    parser.add_argument("--params", metavar="PATH", type=Path,
                        help="take the params from PATH instead of the block runs, outside sign-off")
    args = parser.parse_args()

    # Take an existing params file while working on the logic
    if args.params:
        params = modelparams.read_params(args.params)
        workdir = Path.cwd() / "build" / "model"
        log(f"model on {args.params}, no block runs")
        print_params(params)
        path = args.params.resolve()
    else:
        corner = spice.corner_from_env()
        workdir = corner.workdir
        log(f"model at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C")
        netlist_text, merged = fingers.read_netlist(corner)
        log(f"netlist: {merged}")

        # Run the blocks and write the params
        params, sources, cpu = modelruns.block_runs(corner, workdir, netlist_text)
        path = workdir / "params.txt"
        modelparams.write_params(path, params, corner.name, GENERATOR, sources)
        modelparams.read_params(path)
        log(f"params written to {path}")
        if args.write_params:
            modelparams.write_params(args.write_params, params, corner.name, GENERATOR, sources)
            log(f"params written to {args.write_params}")
        print_params(params)
        for chain in "eo":
            figure(f"sample_delay_{chain}_ps_{SHOWN_CODE}",
                   modelparams.sample_delay(params, chain, SHOWN_CODE, corner.temp))
        for name, seconds in cpu.items():
            log(f"cpu: {name} {seconds:.1f} s")
        log(f"cpu: block runs {sum(cpu.values()):.1f} s")

    # Estimate the timing margin
    figure("margin_ui", margin(path, workdir / "budget"), 4)

    # Run the resume cases on the model
    resume_counts(path, workdir / "logic")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
