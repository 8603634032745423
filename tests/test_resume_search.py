"""Resume search of the logic on its own"""

import shutil
from pathlib import Path

import pytest

from rawhide import logicsim

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "logic" / "resume_search.sv"
BENCH = ROOT / "tests" / "cases" / "resume_search_tb.sv"
SCENARIOS = 12


def run_search(workdir, source=SEARCH):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, and the search test needs it")
    build = logicsim.compile_bench(workdir, "icarus", top="resume_search_tb", sources=[source, BENCH])
    return logicsim.run_case(build, "resume_search")


def test_every_scenario_finds_its_window(tmp_path):
    result = run_search(tmp_path)
    print(result.log.read_text())
    assert result.passed, result.reason
    assert result.figures == {"search_checks": SCENARIOS}
    assert len(result.checks) == SCENARIOS and all(ok for _, ok, _ in result.checks)


# A search changed on one line must fail the scenario that covers the line
BROKEN = [
    ("reach < nearest", "1'b0", "full_first_end_farther"),
    ("lower_found = lower_coarse[0] && (", "lower_found = (", "full_lower_run_in_bit_before"),
    ("top ? !upper_found :", "top ? 1'b1 :", "half_edge_inside_before_top"),
    ("10'sd5 : 10'sd2", "10'sd2 : 10'sd2", "half_held_at_top"),
]


@pytest.mark.parametrize("old, new, scenario", BROKEN)
def test_a_broken_search_fails(tmp_path, old, new, scenario):
    text = SEARCH.read_text()
    assert text.count(old) == 1
    source = tmp_path / "resume_search.sv"
    source.write_text(text.replace(old, new))
    result = run_search(tmp_path / "build", source)
    assert not result.passed
    failed = [name for name, ok, _ in result.checks if not ok]
    assert scenario in failed, failed
