"""Loop gain figures of the driver_loop deck"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide.loopgain import LoopGainError, impedance_ratio, loaded_loop, loop_figures  # noqa: E402
from rawhide.spice import SpiceError, read_raw  # noqa: E402

FIGURE_AT = 1e9


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {workdir / 'loop.raw'} and {workdir / 'tap.raw'}", file=sys.stderr)
    try:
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
    except (SpiceError, LoopGainError) as error:
        print(f"driver_loop: {error}", file=sys.stderr)
        return 1
    renames = {"gain_at_db": "gain_1g_db", "lag_at_deg": "lag_1g_deg"}
    for name, value in figures.items():
        print(f"{renames.get(name, name)} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
