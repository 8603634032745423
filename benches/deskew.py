#!/usr/bin/env python3
"""Deskew bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide.clockpath import BALANCE_FIGURES, ClockPathError, measure_clock_path  # noqa: E402
from rawhide.modelparams import ParamsError, rule_error  # noqa: E402
from rawhide.spice import SpiceError, corner_from_env  # noqa: E402

FIGURES = ("step_ps", "range_ps", "residual_ps", "delay_min_ps", "delay_max_ps", "step_min_ps",
           *BALANCE_FIGURES, "clkrx_power_mw", "deskew_power_mw")


def rule_figures(result):
    """Worst error of the model's code rule, built from this run's own delays at the rule codes.

    The error is also given in the run's largest step, step_ps.
    """
    chains = {chain: rule_error(result["codes"], result[f"delay_{chain}_ps"]) for chain in ("e", "o")}
    worst = max(error for error, _ in chains.values())
    if not result["step_ps"] > 0:
        raise ParamsError(f"a largest step of {result['step_ps']} ps gives no scale for the rule error")
    return {"chains": chains, "rule_error_ps": worst, "rule_error_steps": worst / result["step_ps"]}


def main():
    try:
        corner = corner_from_env()
        print(f"deskew: {corner.name}, {corner.vdd} V, {corner.temp} C, every code in one run", flush=True)
        result = measure_clock_path(corner, corner.workdir / "clockpath")
    except (SpiceError, ClockPathError) as exc:
        print(f"deskew: {exc}", file=sys.stderr)
        return 1

    # Print the figures
    for name in FIGURES:
        print(f"{name} = {result[name]:.3f}")

    # Compare the model's code rule with every measured code
    try:
        rule = rule_figures(result)
    except ParamsError as exc:
        print(f"deskew: {exc}", file=sys.stderr)
        return 1
    for chain, (error, code) in rule["chains"].items():
        print(f"deskew: rule error of the {'even' if chain == 'e' else 'odd'} chain {error:.2f} ps at code {code}")
    print(f"rule_error_ps = {rule['rule_error_ps']:.3f}")
    print(f"rule_error_steps = {rule['rule_error_steps']:.4f}")
    print(f"deskew: balance run took {result['cpu_balance_s']:.1f} CPU seconds")
    print(f"deskew: clock path run took {result['cpu_transient_s']:.1f} CPU seconds")

    # Keep the delay of every code for the model
    table = corner.workdir / "deskew_delays.csv"
    with open(table, "w") as out:
        out.write("code,delay_e_ps,delay_o_ps\n")
        for code, even, odd in zip(result["codes"], result["delay_e_ps"], result["delay_o_ps"]):
            out.write(f"{code},{even:.2f},{odd:.2f}\n")
    print(f"deskew: delays of every code in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
