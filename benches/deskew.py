#!/usr/bin/env python3
"""Deskew bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from concurrent.futures import ThreadPoolExecutor  # noqa: E402

import numpy as np  # noqa: E402

from rawhide.clockpath import CODES, ClockPathError, measure_clock_path, summarize  # noqa: E402
from rawhide.spice import SpiceError, child_cpu, corner_from_env  # noqa: E402

# Split the codes over parallel runs, because one run of all 128 codes takes up to an hour
PARTS = 4


def measure_in_parts(corner):
    """Every code's delay from PARTS ngspice runs side by side, joined in code order."""
    size = CODES // PARTS
    chunks = [list(range(part * size, (part + 1) * size)) for part in range(PARTS)]
    before = child_cpu()
    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        futures = [pool.submit(measure_clock_path, corner, corner.workdir / f"clockpath{part}", None, chunk)
                   for part, chunk in enumerate(chunks)]
        parts = [future.result() for future in futures]
    result = {"delay_e_ps": np.concatenate([part["delay_e_ps"] for part in parts]),
              "delay_o_ps": np.concatenate([part["delay_o_ps"] for part in parts]),
              "cpu_s": child_cpu() - before}
    result.update(summarize(result["delay_e_ps"] * 1e-12, result["delay_o_ps"] * 1e-12))
    for name in ("clkrx_tail1_vds_mv", "clkrx_pair1_gm_id", "clkrx_tail2_vds_mv", "clkrx_pair2_gm_id"):
        result[name] = parts[0][name]
    for name in ("clkrx_power_mw", "deskew_power_mw"):
        result[name] = float(np.mean([part[name] for part in parts]))
    return result

FIGURES = ("step_ps", "range_ps", "residual_ps", "delay_min_ps", "delay_max_ps", "step_min_ps",
           "clkrx_tail1_vds_mv", "clkrx_pair1_gm_id", "clkrx_tail2_vds_mv", "clkrx_pair2_gm_id",
           "clkrx_power_mw", "deskew_power_mw")


def main():
    try:
        corner = corner_from_env()
        print(f"deskew: {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
        result = measure_in_parts(corner)
    except (SpiceError, ClockPathError) as exc:
        print(f"deskew: {exc}", file=sys.stderr)
        return 1

    # Print the figures
    for name in FIGURES:
        print(f"{name} = {result[name]:.3f}")
    print(f"deskew: ngspice took {result['cpu_s']:.0f} CPU seconds")

    # Keep the delay of every code for the model
    table = corner.workdir / "deskew_delays.csv"
    with open(table, "w") as out:
        out.write("code,delay_e_ps,delay_o_ps\n")
        for code, (even, odd) in enumerate(zip(result["delay_e_ps"], result["delay_o_ps"])):
            out.write(f"{code},{even:.2f},{odd:.2f}\n")
    print(f"deskew: delays of every code in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
