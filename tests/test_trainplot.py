# Training window plot

import pytest

from rawhide import trainplot

CASE = "tests/cases/train_lanes_log.txt"


def test_reads_every_lane():
    windows = trainplot.read_windows(CASE)
    assert sorted(windows) == list(range(17))
    assert windows[0] == (41, 20, 62)
    assert windows[16] == (57, 36, 78)


def test_keeps_the_last_report(tmp_path):
    text = open(CASE).read()
    later = text.replace("window 20 to 62", "window 22 to 64")
    path = tmp_path / "twice.log"
    path.write_text(text + later)
    assert trainplot.read_windows(path)[0] == (41, 22, 64)
    path.write_text(later + text)
    assert trainplot.read_windows(path)[0] == (41, 20, 62)


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(trainplot.TrainPlotError):
        trainplot.read_windows(tmp_path / "none.log")
    text = open(CASE).read()
    short = tmp_path / "short.log"
    short.write_text("\n".join(text.splitlines()[:10]) + "\n")
    with pytest.raises(trainplot.TrainPlotError):
        trainplot.read_windows(short)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("window 20 to 62", "window 20 - 62"))
    with pytest.raises(trainplot.TrainPlotError):
        trainplot.read_windows(garbled)
    outside = tmp_path / "outside.log"
    outside.write_text(text.replace("window 20 to 62", "window 62 to 20"))
    with pytest.raises(trainplot.TrainPlotError):
        trainplot.read_windows(outside)


def test_plot_written(tmp_path):
    path = tmp_path / "windows.png"
    trainplot.plot_windows(trainplot.read_windows(CASE), path, "test")
    assert path.stat().st_size > 1000
