"""Planted logic bugs against the logic bench"""

import contextlib
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait, FIRST_COMPLETED
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from rawhide import logicsim

ROOT = Path(__file__).resolve().parent.parent
MUTATIONS = ROOT / "tests" / "cases" / "mutations"
SOURCES = ["logic", "model", "tb", "rawhide", "benches/logic.py"]
FIRST_LINE = "Deliberate test bug"

# Cases that each patch must fail
CASES = {
    "repair_map_shared": ["both_sides"],
    "repair_map_late": ["dead_lane"],
    "window_width": ["window_three_codes"],
    "sample_choice": ["train_half"],
    "search_result_dropped": ["resume_skew_step", "resume_drift_full_hot"],
    "prbs31_history": ["resume_prbs31_half"],
    "timeout_width": ["timeout_wake"],
    "fallback_prbs7": ["fallback_prbs31_half"],
    "fallback_full_rate": ["fallback_prbs31_half"],
    "fallback_late": ["lane_dies_in_search"],
    "lane15_unrepaired": ["lane15_both_sides"],
    "timeout_two_bits": ["registers_in_training"],
}

# Patches that the bench does not catch yet, with the reason
MISSES = {}

# Patches run at once, each bench with one case at a time and one build job
JOBS = int(os.environ.get("MUTATION_JOBS", os.cpu_count() or 1))

FAILURES_LINE = re.compile(r"^failures = (\d+)$", re.MULTILINE)
CASES_LINE = re.compile(r"^cases = (\d+)$", re.MULTILINE)
VERDICT_LINE = re.compile(r"^case (\S+): (PASS|FAIL|ERROR)\b", re.MULTILINE)


class MutationError(RuntimeError):
    pass


@dataclass
class Outcome:
    patch: str
    failures: int
    failed: list = field(default_factory=list)
    cpu: float = 0.0
    wall: float = 0.0

    @property
    def caught(self):
        return self.failures > 0


def bench_cases():
    """Case names of the logic bench, from its own table."""
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return [name for name, _ in module.CASES]


def read_bench_output(text, cases, where):
    """Failures and the failed cases that the bench printed, or MutationError when it did not run."""
    if "logic: unknown cases" in text:
        raise MutationError(f"{where}: the bench knows no case of {', '.join(cases)}")
    if re.search(r"^logic: compile for \S+ ERROR", text, re.MULTILINE):
        raise MutationError(f"{where}: the patched sources do not compile")
    failures = FAILURES_LINE.findall(text)
    counted = CASES_LINE.findall(text)
    if len(failures) != 1 or len(counted) != 1:
        raise MutationError(f"{where}: the bench printed {len(failures)} failures lines and "
                            f"{len(counted)} cases lines, not one of each")
    verdicts = {name: verdict for name, verdict in VERDICT_LINE.findall(text)}
    if sorted(verdicts) != sorted(cases):
        raise MutationError(f"{where}: verdicts for {sorted(verdicts)}, asked for {sorted(cases)}")
    failed = [name for name in cases if verdicts[name] != "PASS"]
    if int(failures[0]) < len(failed):
        raise MutationError(f"{where}: failures = {failures[0]} with {len(failed)} cases failed")
    return int(failures[0]), failed


def copy_sources(target):
    for name in SOURCES:
        source = ROOT / name
        if not source.exists():
            raise MutationError(f"missing source {source}")
        if source.is_dir():
            shutil.copytree(source, target / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def run_mutation(patch, cases, workdir):
    """Apply one patch to a copy of the sources and run the logic bench on the cases."""
    patch = Path(patch)
    workdir = Path(workdir)
    source = workdir / "source"
    copy_sources(source)

    # Apply the patch to the copy, which git must not take for part of a repository above it
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(workdir))
    applied = subprocess.run(["git", "apply", "--verbose", str(patch.resolve())], cwd=source,
                             capture_output=True, text=True, env=environment)
    if applied.returncode != 0:
        raise MutationError(f"{patch.name} does not apply: {applied.stderr.strip()}")

    # Run the bench on the named cases
    log = workdir / "bench.log"
    command = [sys.executable, "benches/logic.py", "--jobs", "1", "--workdir", str(workdir / "run"),
               "--cases", ",".join(cases)]
    start = time.monotonic()
    _, cpu = logicsim.run_tool(command, source, log)
    wall = time.monotonic() - start
    failures, failed = read_bench_output(log.read_text(errors="replace"), cases,
                                         f"{patch.name} (log {log})")
    return Outcome(patch.stem, failures, failed, cpu, wall)


def patches():
    return sorted(MUTATIONS.glob("*.patch"))


# Runs of every patch

@pytest.fixture(scope="module")
def outcomes(tmp_path_factory, pytestconfig):
    capture = pytestconfig.pluginmanager.getplugin("capturemanager")
    lock = threading.Lock()

    # Print past pytest's capture, so that progress shows while the benches run
    def report(message):
        with lock, (capture.global_and_fixture_disabled() if capture else contextlib.nullcontext()):
            sys.stdout.write(f"mutations: {message}\n")
            sys.stdout.flush()

    def run(patch, workdir):
        with lock:
            started.append(patch.stem)
        report(f"{patch.stem}: running {', '.join(CASES[patch.stem])}")
        return run_mutation(patch, CASES[patch.stem], workdir)

    planned = [patch for patch in patches() if patch.stem in CASES]
    jobs = max(1, min(JOBS, len(planned)))
    report(f"{len(planned)} patches, {jobs} at once")
    start = time.monotonic()
    started = []
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(run, patch, tmp_path_factory.mktemp(patch.stem)): patch.stem
                   for patch in planned}
        while running:
            done, _ = wait(running, timeout=60, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                try:
                    outcome = future.result()
                except MutationError as exc:
                    results[name] = exc
                    report(f"{name}: ERROR {exc}")
                    continue
                results[name] = outcome
                verdict = f"caught by {', '.join(outcome.failed)}" if outcome.caught else "missed"
                report(f"{name}: {verdict}, {outcome.cpu:.0f} CPU s, {outcome.wall:.0f} s")
            if running and not done:
                with lock:
                    busy = [name for name in started if name in running.values()]
                report(f"{time.monotonic() - start:.0f} s, still running {', '.join(busy)}")
    cpu = sum(outcome.cpu for outcome in results.values() if isinstance(outcome, Outcome))
    report(f"{len(results)} patches in {time.monotonic() - start:.0f} s, {cpu:.0f} CPU s")
    return results


def test_every_patch_has_its_cases():
    names = [patch.stem for patch in patches()]
    assert names, f"no patches in {MUTATIONS}"
    assert sorted(names) == sorted(CASES), "each patch needs its cases in CASES, and each entry a patch"
    assert set(MISSES) <= set(CASES)
    known = bench_cases()
    for name, cases in CASES.items():
        assert cases, f"{name} names no case"
        unknown = sorted(set(cases) - set(known))
        assert not unknown, f"{name} names cases that the bench does not know: {unknown}"


@pytest.mark.parametrize("patch", patches(), ids=lambda patch: patch.stem)
def test_patch_starts_by_saying_it_is_a_bug(patch):
    assert patch.read_text().startswith(FIRST_LINE), f"{patch.name} must start with '{FIRST_LINE}'"


@pytest.mark.parametrize("patch", patches(), ids=lambda patch: patch.stem)
def test_bench_catches_the_patch(patch, outcomes):
    outcome = outcomes.get(patch.stem)
    if outcome is None:
        pytest.fail(f"{patch.name} was not run, it has no cases")
    if isinstance(outcome, MutationError):
        pytest.fail(str(outcome))
    if patch.stem in MISSES:
        if outcome.caught:
            pytest.fail(f"{patch.name} is now caught by {', '.join(outcome.failed)}: take it off MISSES")
        pytest.xfail(MISSES[patch.stem])
    assert outcome.caught, f"no case of {', '.join(CASES[patch.stem])} fails with {patch.name}"


# The harness itself

def test_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text(f"{FIRST_LINE}: a line that is not there.\n"
                     "--- a/logic/window_track.sv\n"
                     "+++ b/logic/window_track.sv\n"
                     "@@ -1,1 +1,1 @@\n"
                     "-// No such title\n"
                     "+// Another title\n")
    with pytest.raises(MutationError, match="does not apply"):
        run_mutation(patch, ["train_full"], tmp_path / "run")


def test_unknown_case_fails(tmp_path):
    with pytest.raises(MutationError, match="knows no case"):
        run_mutation(MUTATIONS / "window_width.patch", ["no_such_case"], tmp_path / "run")


BENCH_OUTPUT = """logic: lane parameters from model/params/tt.txt
logic: reset test PASS, 0 unknown outputs, 0.6 CPU s
logic: compiling for verilator
logic: compiled for verilator in 147.5 CPU s
logic: running train_full in verilator
logic: running train_half in verilator
case train_full: PASS, 2.7 CPU s
case train_half: FAIL 1 checks, first model_windows, 2.7 CPU s
  check model_windows: 17 lanes off the model's windows
failures = 1
cases = 2
unknown_outputs = 0
logic: 5.4 CPU s in the cases
"""


def test_bench_output_names_the_failed_case():
    assert read_bench_output(BENCH_OUTPUT, ["train_full", "train_half"], "test") == (1, ["train_half"])
    passed = BENCH_OUTPUT.replace("train_half: FAIL 1 checks, first model_windows", "train_half: PASS")
    passed = passed.replace("failures = 1", "failures = 0")
    assert read_bench_output(passed, ["train_half", "train_full"], "test") == (0, [])


def test_crashed_case_counts_as_failed():
    text = BENCH_OUTPUT.replace("case train_half: FAIL 1 checks, first model_windows, 2.7 CPU s",
                                "case train_half: ERROR case train_half: verilator exited 1")
    assert read_bench_output(text, ["train_full", "train_half"], "test") == (1, ["train_half"])


@pytest.mark.parametrize("change", [
    ("failures = 1\n", ""),
    ("failures = 1", "failures = one"),
    ("cases = 2\n", ""),
    ("failures = 1\n", "failures = 1\nfailures = 1\n"),
    ("case train_full: PASS, 2.7 CPU s\n", ""),
    ("failures = 1", "failures = 0"),
    ("logic: compiled for verilator in 147.5 CPU s", "logic: compile for verilator ERROR verilator compile failed"),
    ("logic: lane parameters from model/params/tt.txt", "logic: unknown cases no_such_case"),
])
def test_garbled_bench_output_fails(change):
    old, new = change
    assert old in BENCH_OUTPUT
    with pytest.raises(MutationError):
        read_bench_output(BENCH_OUTPUT.replace(old, new), ["train_full", "train_half"], "test")
