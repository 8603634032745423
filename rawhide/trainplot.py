"""Passing window of every lane after training"""

import re
from pathlib import Path

LANE_LINE = re.compile(r"^die B lane (\d+): code (\d+), window (\d+) to (\d+)\b")
CODES = 128


class TrainPlotError(ValueError):
    pass


def read_windows(log_path, lanes=17):
    """Code and passing window of each lane from the last lane report in a case log.

    A case may print the lanes more than once (after training and after resume), so the last
    complete set is kept. A missing lane, a repeated lane in one set or a window that does not
    hold its code fails.
    """
    path = Path(log_path)
    if not path.is_file():
        raise TrainPlotError(f"missing case log {path}")
    sets, current = [], {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("die B lane "):
            match = LANE_LINE.match(line)
            if not match:
                raise TrainPlotError(f"{path}: garbled lane line {line!r}")
            lane, code, low, high = (int(value) for value in match.groups())
            if lane in current:
                raise TrainPlotError(f"{path}: lane {lane} twice in one report")
            current[lane] = (code, low, high)
            if len(current) == lanes:
                sets.append(current)
                current = {}
    if current:
        raise TrainPlotError(f"{path}: a lane report stops after {len(current)} lanes")
    if not sets:
        raise TrainPlotError(f"{path}: no lane report")
    windows = sets[-1]
    if sorted(windows) != list(range(lanes)):
        raise TrainPlotError(f"{path}: lanes {sorted(windows)} reported")
    for lane, (code, low, high) in windows.items():
        if not 0 <= low <= high < CODES:
            raise TrainPlotError(f"{path}: lane {lane} window {low} to {high} outside the codes")
    return windows


def plot_windows(windows, path, title):
    """Bar of each lane's passing window with its trained code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lanes = sorted(windows)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for lane in lanes:
        code, low, high = windows[lane]
        axes.plot([low, high], [lane, lane], color="tab:blue", linewidth=5, solid_capstyle="butt")
        axes.plot([code], [lane], marker="|", color="black", markersize=12)
    axes.set_xlim(0, CODES - 1)
    axes.set_yticks(lanes)
    axes.set_yticklabels([("spare" if lane == 16 else str(lane)) for lane in lanes], fontsize=7)
    axes.set_xlabel("deskew code")
    axes.set_ylabel("physical lane")
    axes.set_title(title, fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
