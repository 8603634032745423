"""Loop gain figures of the driver_loop deck, run after each run of the deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide.loopgain import LoopGainError, loop_figures  # noqa: E402
from rawhide.spice import SpiceError, read_raw  # noqa: E402


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {workdir / 'loop.raw'}", file=sys.stderr)
    try:
        traces = read_raw(workdir / "loop.raw")
        figures = loop_figures(traces["frequency"].real, traces["v(sense)"], traces["v(tap)"])
    except (SpiceError, LoopGainError, KeyError) as error:
        print(f"driver_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
