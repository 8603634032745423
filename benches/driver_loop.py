"""Driver common-mode loop gain on the lane load"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide.lanedeck import stdcell_library  # noqa: E402
from rawhide.loopbreak import LoopBreakError, cut_loop  # noqa: E402
from rawhide.loopgain import LoopGainError, impedance_ratio, loaded_loop, loop_figures  # noqa: E402
from rawhide.spice import ROOT, SpiceError, corner_from_env, parse_figures, read_raw, run_deck  # noqa: E402

DECK = ROOT / "benches" / "driver_loop.spice"
FIGURE_AT = 1e9

# Elements that join the tap to the CMFB input
# The shift resistor and its bypass capacitor, in the flat cell's net names. Wiring capacitance
# between the two nets moves with them.
CELL = "txdrv"
TAP = "tap"
SENSE = "xcmfb_sense_tap"
EXPECTED = {"rppd": 1, "cap_cmim": 1}


def cut_netlist(netlist, workdir):
    """Write the cells with the broken copy of the driver, and return its path."""
    text = Path(netlist).read_text()
    cut_text, cut = cut_loop(text, CELL, TAP, SENSE, EXPECTED)
    for path, name, model in cut:
        print(f"driver_loop: {model} {path + '.' if path else ''}{name} moved from {TAP} to the break",
              file=sys.stderr)
    path = Path(workdir) / "cells_loop_cut.spice"
    path.write_text(cut_text)
    return path


def deck_text(header, cells):
    """The bench deck with the corner, the cells and the libraries included after its title."""
    title, _, body = DECK.read_text().partition("\n")
    body = re.sub(r"^\.include\s+(benches/\S+)", lambda match: f".include {ROOT / match.group(1)}",
                  body, flags=re.MULTILINE)
    includes = [f".include {header}", f".include {cells}", f".include {stdcell_library()}"]
    return "\n".join([title, *includes, body])


def loop_readings(workdir):
    """Figures of the two sweeps that the deck wrote."""
    loop = read_raw(workdir / "loop.raw")
    tap = read_raw(workdir / "tap.raw")
    freq = loop["frequency"].real
    if not np.array_equal(freq, tap["frequency"].real):
        raise LoopGainError("the two sweeps have different frequencies")

    # Load the tap with the CMFB input that the injection source drives
    source = tap["v(tap)"]
    load = loop["v(sense)"] / -loop["i(vinject)"]
    gain = loaded_loop(loop["v(sense)"], loop["v(tap)"], source, load)
    figures = loop_figures(freq, gain, at=FIGURE_AT)
    figures["break_ratio_pct"] = 100 * impedance_ratio(source, load)
    renames = {"gain_at_db": "gain_1g_db", "lag_at_deg": "lag_1g_deg"}
    return {renames.get(name, name): value for name, value in figures.items()}


def main():
    try:
        corner = corner_from_env()
        workdir = corner.workdir
        print(f"driver_loop: cutting the loop in {corner.netlist}", file=sys.stderr)
        cells = cut_netlist(corner.netlist, workdir)
        print(f"driver_loop: running the sweeps at {corner.name}", file=sys.stderr)
        log, cpu, _ = run_deck(deck_text(corner.header, cells), workdir, "driver_loop")
        print(f"driver_loop: ngspice took {cpu:.1f} s CPU", file=sys.stderr)
        printed = parse_figures(log)
        if "tap_shift_mv" not in printed:
            raise SpiceError("the operating point printed no tap_shift_mv")
        figures = {"tap_shift_mv": printed["tap_shift_mv"]}
        figures.update(loop_readings(workdir))
    except (LoopBreakError, SpiceError, LoopGainError, OSError) as error:
        print(f"driver_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
