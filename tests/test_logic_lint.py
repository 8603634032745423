"""Lint and synthesis checks of the logic"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FILES = ROOT / "logic" / "files.f"
CASES = Path(__file__).resolve().parent / "cases"
LATCH_CELLS = re.compile(r"\$_?DLATCH\w*|\$dlatch\w*|\$adlatch\w*", re.IGNORECASE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the logic cannot be checked without it")
    return path


def sources():
    if not FILES.is_file():
        pytest.fail(f"compile order file {FILES} is missing")
    lines = [line.strip() for line in FILES.read_text().splitlines()]
    paths = [ROOT / line for line in lines if line and not line.startswith("#")]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        pytest.fail(f"files named in {FILES.name} are missing: {', '.join(missing)}")
    if not paths:
        pytest.fail(f"{FILES} names no source")
    return paths


def verilator_lint(paths, top):
    command = [tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, paths)]
    print("running", " ".join(command[:5]), f"on {len(paths)} files")
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def yosys_synth(paths, top, workdir):
    script = workdir / "synth.ys"
    script.write_text(
        "plugin -i slang\n"
        f"read_slang --top {top} {' '.join(map(str, paths))}\n"
        f"synth -top {top}\n"
        "stat\n"
    )
    log = workdir / "synth.log"
    print("running yosys read_slang and synth on", top)
    result = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-s", str(script)],
                            capture_output=True, text=True, cwd=ROOT)
    text = log.read_text() if log.is_file() else ""
    return result, text


def latches(log_text):
    return sorted(set(LATCH_CELLS.findall(log_text)))


def test_verilator_lint_is_clean():
    result = verilator_lint(sources(), "bond_logic")
    report = (result.stdout + result.stderr).strip()
    warnings = [line for line in report.splitlines() if line.startswith("%")]
    print(f"verilator exit {result.returncode}, {len(warnings)} messages")
    assert result.returncode == 0 and not warnings, report


def test_lint_catches_a_warning():
    result = verilator_lint([CASES / "logic_unused.sv"], "logic_unused")
    assert result.returncode != 0 and "UNUSEDSIGNAL" in result.stderr


def test_yosys_synthesis_has_no_errors_and_no_latches(tmp_path):
    result, log_text = yosys_synth(sources(), "bond_logic", tmp_path)
    assert result.returncode == 0, result.stderr or log_text[-3000:]
    assert "=== bond_logic ===" in log_text, "yosys printed no statistics for bond_logic"
    found = latches(log_text)
    print("latch cells:", found or "none")
    assert not found, f"latches in the synthesised logic: {found}"


def test_synthesis_check_catches_a_latch(tmp_path):
    result, log_text = yosys_synth([CASES / "logic_latch.sv"], "logic_latch", tmp_path)
    assert result.returncode == 0, result.stderr or log_text[-3000:]
    assert latches(log_text), "the latch of the test case was not reported"
