"""Overshoot reading of the reference step bench"""

import pytest

from rawhide.spice import ROOT, SpiceError, parse_figures, run_deck

BENCH = ROOT / "benches" / "reference_step.spice"


def control_block():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def step_deck(points):
    """The bench's control block on a node x of the bench's hierarchy driven by PWL points (ns, mV)."""
    pwl = " ".join(f"{time}n {millivolts}m" for time, millivolts in points)
    return "\n".join(["reference step reading", ".subckt case_bias", f"vx x 0 pwl({pwl})", ".ends",
                      ".subckt case_driver", "xbias case_bias", ".ends", "xdut case_driver",
                      control_block(), ".end"])


def read(tmp_path, name, points):
    print(f"running the step reading on {name}")
    log, _, _ = run_deck(step_deck(points), tmp_path / name, "step")
    return log, parse_figures(log)


def test_known_overshoot_and_settling(tmp_path):
    # 10 mV step peaking 2 mV over at 80 ns, back on its final value at 200 ns
    _, figures = read(tmp_path, "single", [(0, 600), (20.1, 600), (80, 612), (200, 610), (1500, 610)])
    assert figures["x_step_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["reference_overshoot_pct"] == pytest.approx(20.0, abs=0.01)
    # Within 2 % of the step from 188 ns, 168 ns after the step at 20 ns
    assert figures["reference_settle_ns"] == pytest.approx(168.0, abs=0.5)


@pytest.mark.parametrize("peaks", [(612, 610.5), (610.5, 612)])
def test_overshoot_takes_the_higher_peak(tmp_path, peaks):
    first, second = peaks
    points = [(0, 600), (20.1, 600), (60, first), (150, 609.5), (300, second), (500, 610), (1500, 610)]
    _, figures = read(tmp_path, f"peaks_{first}_{second}", points)
    assert figures["reference_overshoot_pct"] == pytest.approx(20.0, abs=0.01)


def test_small_overshoot(tmp_path):
    _, figures = read(tmp_path, "small", [(0, 600), (20.1, 600), (100, 610.5), (300, 610), (1500, 610)])
    assert figures["reference_overshoot_pct"] == pytest.approx(5.0, abs=0.01)


def test_unsettled_step_prints_no_overshoot(tmp_path):
    log, figures = read(tmp_path, "ramp", [(0, 600), (20.1, 600), (1500, 610)])
    assert "reference_overshoot_pct" not in figures
    assert "still moves" in log


def test_no_step_fails(tmp_path):
    with pytest.raises(SpiceError, match="divide"):
        read(tmp_path, "flat", [(0, 600), (1500, 600)])


def test_final_value_from_the_last_100_ns(tmp_path):
    # A slow tail that ends 110 ns before the run does
    points = [(0, 600), (20.1, 600), (80, 612), (200, 610.4), (1390, 610), (1500, 610)]
    _, figures = read(tmp_path, "tail", points)
    assert figures["reference_overshoot_pct"] == pytest.approx(20.0, abs=0.01)
