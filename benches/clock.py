#!/usr/bin/env python3
"""Clock duty bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide.clockpath import BALANCE_FIGURES, CODES, ClockPathError, measure_clock_duty  # noqa: E402
from rawhide.spice import SpiceError, corner_from_env  # noqa: E402

TOP = CODES - 1
CARRY = (119, 120)


def main():
    try:
        corner = corner_from_env()
        print(f"clock: {corner.name}, {corner.vdd} V, {corner.temp} C, codes 0, {CARRY[0]}, {CARRY[1]} "
              f"and {TOP}", flush=True)

        # Run code 0 alone, because its delay lies too far from code 127 for one code sequence
        low = measure_clock_duty(corner, corner.workdir / "code0", codes=[0])
        high = measure_clock_duty(corner, corner.workdir / f"code{TOP}", codes=[*CARRY, TOP])
    except (SpiceError, ClockPathError) as exc:
        print(f"clock: {exc}", file=sys.stderr)
        return 1

    # Print the receiver and slicer clock figures
    for name in ("ckp_duty_pct", "ckn_duty_pct"):
        print(f"{name} = {high[name]:.3f}")
    print(f"clke_high_ps = {high[f'clke_high_ps_{TOP}']:.3f}")
    print(f"clko_high_ps = {high[f'clko_high_ps_{TOP}']:.3f}")

    # Print the range and the step at the carry into c3
    range_ps = min(high["delay_e_ps"][-1] - low["delay_e_ps"][0], high["delay_o_ps"][-1] - low["delay_o_ps"][0])
    carry_ps = max(abs(high[name][1] - high[name][0]) for name in ("delay_e_ps", "delay_o_ps"))
    print(f"range_ps = {range_ps:.3f}")
    print(f"carry_step_ps = {carry_ps:.3f}")

    # Print the operating point of the receiver pairs and the power
    for name in BALANCE_FIGURES:
        print(f"{name} = {low[name]:.3f}")
    print(f"clkrx_power_mw = {low['clkrx_power_mw']:.3f}")
    for label, result in (("code 0", low), (f"codes {CARRY[0]}, {CARRY[1]} and {TOP}", high)):
        print(f"clock: run at {label} took {result['cpu_transient_s']:.1f} CPU seconds, "
              f"balance {result['cpu_balance_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
