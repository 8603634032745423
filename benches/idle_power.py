#!/usr/bin/env python3
# Lane in idle

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import lanedeck, lanemodes, spice, stimulus  # noqa: E402

# Idle run
# The local clock keeps running in idle, because the logic's word clock comes from txclk, and
# the logic sends zeros. The currents are averaged over five ck125 periods after the reset.
IDLE_CODE = 64
IDLE_START = 20e-9
IDLE_STOP = 60e-9
ENABLE_TIE = "xtie_en en vdd_bench 0 sg13g2_tiehi"


def log(message):
    print(message, flush=True)


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}", flush=True)


def idle_deck(corner, netlist_text):
    """The whole lane with every en tied low and the logic's words at zero."""
    words = int(np.ceil(IDLE_STOP / stimulus.WORD_PERIOD)) + 2
    sequence = stimulus.Sequence(bits=np.zeros(words * stimulus.WORD_BITS, dtype=int), marker_start=0,
                                 burst_start=0, burst_length=0, prbs_start=0, prbs_length=0)
    edges = 6e-9 + stimulus.WORD_PERIOD * np.arange(words)
    deck = lanedeck.lane_deck(corner, sequence, edges, IDLE_CODE, IDLE_STOP, netlist_text=netlist_text)
    if deck.count(ENABLE_TIE) != 1:
        raise spice.SpiceError("idle: the lane deck's enable tie is not found once")
    return deck.replace(ENABLE_TIE, "xtie_en en vdd_bench 0 sg13g2_tielo")


def main():
    argparse.ArgumentParser(description="supply current of every lane block with every en low").parse_args()
    corner = spice.corner_from_env()
    log(f"idle lane at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C")

    # Run the lane with every enable low
    deck = idle_deck(corner, corner.netlist.read_text())
    _, cpu, wall = spice.run_deck(deck, corner.workdir, "idle")
    log(f"cpu: idle run {cpu:.1f} s ({wall:.1f} s wall)")
    wave = spice.read_raw(corner.workdir / "lane.raw")

    # Average each supply over the window
    names = lanedeck.BLOCK_SUPPLIES + ["fwd"]
    currents = lanemodes.supply_currents(wave["time"], wave, names, IDLE_START, IDLE_STOP)
    for name in names:
        figure(f"idle_current_{name}_ua", currents[name] * 1e6, 3)
    lane_current = sum(currents[name] for name in lanedeck.BLOCK_SUPPLIES)
    figure("idle_power_uw", lane_current * corner.vdd * 1e6, 2)
    figure("idle_power_fwd_uw", currents["fwd"] * corner.vdd * 1e6, 2)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"idle_power: {error}", file=sys.stderr)
        sys.exit(1)
