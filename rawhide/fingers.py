"""Parallel fingers of an extracted cell"""

import re

from .spice import SpiceError

# Kit transistors whose subcircuit passes m to the PSP model as mult
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

MULTIPLIER = re.compile(r"m=(\S+)$", re.IGNORECASE)


def merge(netlist_text, cells):
    """Merge the transistor fingers of CELLS that share every node, model and parameter.

    Returns the netlist text and {cell: (fingers, instances)}. Magic writes each drawn finger as
    an instance of its own, and such fingers carry the same current, so one instance with m = N
    is the same circuit to ngspice at a fraction of the model evaluations. Use it only in runs
    without mismatch, where N fingers draw N samples and one instance would draw one.
    """
    lines = netlist_text.split("\n")
    wanted = {cell.lower() for cell in cells}
    found = {}
    out = []
    cell = None
    groups = {}

    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0].lower() if words else ""

        # Enter and leave the subcircuits
        if keyword == ".subckt":
            if cell is not None:
                raise SpiceError(f"line {number}: .subckt inside {cell}")
            if len(words) < 2:
                raise SpiceError(f"line {number}: .subckt without a name")
            name = words[1].lower()
            cell = name if name in wanted else None
            if cell in found:
                raise SpiceError(f"line {number}: subcircuit {cell} defined twice")
            if cell is not None:
                groups = {}
            out.append(line)
            continue
        if keyword == ".ends" and cell is not None:
            out.extend(_write(groups))
            found[cell] = (sum(count for _, count in groups.values()), len(groups))
            cell = None
            out.append(line)
            continue
        if cell is None:
            out.append(line)
            continue

        # Keep every card that is not a kit transistor
        if keyword.startswith("+"):
            raise SpiceError(f"line {number}: continuation line in {cell}, which the merge does not read")
        if not (keyword.startswith("x") and len(words) >= 6 and words[5].lower() in TRANSISTORS):
            out.append(line)
            continue

        # Group the fingers by everything but the name and the multiplier
        parameters = [word for word in words[6:] if not MULTIPLIER.match(word)]
        multipliers = [MULTIPLIER.match(word)[1] for word in words[6:] if MULTIPLIER.match(word)]
        try:
            multiplier = float(multipliers[0]) if multipliers else 1.0
        except ValueError:
            raise SpiceError(f"line {number}: multiplier {multipliers[0]!r} is not a number") from None
        if len(multipliers) > 1 or multiplier <= 0 or multiplier != int(multiplier):
            raise SpiceError(f"line {number}: multiplier {' '.join(multipliers)} is not one whole number")
        key = (tuple(word.lower() for word in words[1:6]), tuple(parameters))
        first, count = groups.get(key, (words[:6] + parameters, 0))
        groups[key] = (first, count + int(multiplier))

    if cell is not None:
        raise SpiceError(f"subcircuit {cell} has no .ends")
    missing = wanted - set(found)
    if missing:
        raise SpiceError("no subcircuit " + ", ".join(sorted(missing)) + " in the netlist")
    return "\n".join(out), found


def _write(groups):
    for first, count in groups.values():
        yield " ".join(first + ([f"m={count}"] if count > 1 else []))


def read_netlist(corner, cells=("txdrv",)):
    """The corner's netlist with the fingers of CELLS merged, and a line that says what was done."""
    text = corner.netlist.read_text()
    if "_mismatch" in corner.header.read_text():
        return text, "fingers kept apart, because the header draws mismatch"
    merged, counts = merge(text, cells)
    return merged, ", ".join(f"{cell} as {instances} transistor instances for {fingers} fingers"
                             for cell, (fingers, instances) in counts.items())
