#!/usr/bin/env python3
# Record a stretch of the receiver pad waveforms of a lane bench run

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from rawhide import lanecompare, measure, padwave, spice, stimulus  # noqa: E402

UI = stimulus.UI
STEP = 4e-12


def main():
    parser = argparse.ArgumentParser(description="model and lane pad waveforms of a lane bench run, as a test case")
    parser.add_argument("run", type=Path, help="run folder of benches/lane.py, with lane.raw and padwave/")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--first", type=int, default=74)
    parser.add_argument("--last", type=int, default=98)
    parser.add_argument("--label", default="", help="what the run was, for the file's first line")
    args = parser.parse_args()

    # Read both waveforms of the lane sequence
    sequence = stimulus.lane_sequence()
    model_time, model_volts = padwave.read_waveform(args.run / "padwave" / "pad_wave.txt", len(sequence.bits))
    wave = spice.read_raw(args.run / "lane.raw")
    time = wave["time"]
    rx_diff = wave["v(rxp)"] - wave["v(rxn)"]

    # Place bit 0 at the receiver pads from the marker
    clock, directions = measure.crossings(time, wave["v(ck250)"], level=args.vdd / 2)
    rising = clock[(directions > 0) & (clock > 6e-9)]
    capture = rising[sequence.marker_start // stimulus.WORD_BITS + 1]
    arrival = lanecompare.rx_arrival(time, rx_diff, sequence, capture)
    print(f"bit 0 arrives at {arrival * 1e9:.4f} ns", flush=True)

    # Write one UI either side of the stretch on the model's time
    start = (args.first - 1) * UI
    grid = start + STEP * np.arange(int(round((args.last - args.first + 2) * UI / STEP)))
    model = np.interp(grid, model_time, model_volts)
    lane = np.interp(grid + arrival, time, rx_diff)
    lines = [f"# Recorded by tests/cases/record_lane_pad.py from a lane bench run, {args.label or args.run.name}",
             f"# first_bit {args.first} last_bit {args.last} start_ps {start * 1e12:.1f} step_ps {STEP * 1e12:.1f} "
             f"arrival_ps {arrival * 1e12:.3f}",
             "# model_mv,lane_mv"]
    lines += [f"{m * 1e3:.3f},{v * 1e3:.3f}" for m, v in zip(model, lane)]
    args.output.write_text("\n".join(lines) + "\n")
    print(f"{grid.size} points written to {args.output}", flush=True)


if __name__ == "__main__":
    main()
