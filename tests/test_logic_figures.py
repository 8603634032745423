# Logic bench figures from case results

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from conftest import load_bench  # noqa: E402
from rawhide.logicsim import Build, CaseResult, LogicSimError, parse_log  # noqa: E402

CASES = ROOT / "tests" / "cases"
RESUME_LOG = (CASES / "logic_resume_full_hot_log.txt").read_text()


logic = load_bench("logic")


def case(name, count=None, passed=True):
    figures = {} if count is None else {"resume_word_clocks": float(count)}
    return CaseResult(name, passed, "" if passed else "1 checks, first resume", figures=figures)


def resume_results(worst_at, worst=240, others=215):
    """Every case of the resume set, all at OTHERS word clocks but one at WORST."""
    return {name: case(name, worst if name == worst_at else others) for name in logic.RESUME_SET}


def as_dict(figures):
    names = [name for name, _ in figures]
    assert len(names) == len(set(names)), f"a figure printed twice: {names}"
    return dict(figures)


def reset_result(unknown, passed=None):
    passed = unknown == 0 if passed is None else passed
    return CaseResult("reset", passed, "" if passed else f"{unknown} outputs unknown",
                      figures={"unknown_outputs": float(unknown)})


# Resume set

def test_resume_set_holds_the_thirteen_resume_cases():
    names = [name for name, _ in logic.CASES]
    assert len(names) == len(set(names)) == 44
    assert len(set(logic.RESUME_SET)) == 13
    assert set(logic.RESUME_SET) <= set(names)
    assert {name for name in names if name.startswith("resume_")} == set(logic.RESUME_SET)


# Figures

def test_figures_known_answer():
    print("figures: 13 resume cases, one at 240, a failed case, a case that could not run, clean reset")
    results = resume_results("resume_prbs31_half")
    results["train_full"] = case("train_full")
    results["dead_lane"] = case("dead_lane", passed=False)
    figures = as_dict(logic.bench_figures(logic.CASES, results, ["no_clock: icarus exited 1"], reset_result(0)))
    assert figures["resume_worst_word_clocks"] == 240
    assert figures["resume_word_clocks_resume_prbs31_half"] == 240
    assert figures["resume_word_clocks_resume_full_hot"] == 215
    assert figures["failures"] == 2
    assert figures["cases"] == 15
    assert figures["unknown_outputs"] == 0
    assert list(figures)[-3:] == ["failures", "cases", "unknown_outputs"]


@pytest.mark.parametrize("worst_at", ["resume_full_hot", "resume_drift_half_cold", "resume_skew_step"])
def test_worst_resume_in_any_place(worst_at):
    print(f"figures: worst resume in {worst_at}, then the others above and below it")
    figures = as_dict(logic.bench_figures(logic.CASES, resume_results(worst_at), [], reset_result(0)))
    assert figures["resume_worst_word_clocks"] == 240
    figures = as_dict(logic.bench_figures(logic.CASES, resume_results(worst_at, worst=190), [], reset_result(0)))
    assert figures["resume_worst_word_clocks"] == 215


def test_every_count_is_printed_in_case_order():
    results = {name: case(name, 200 + index) for index, name in enumerate(logic.RESUME_SET)}
    figures = logic.bench_figures(logic.CASES, results, [], reset_result(0))
    counts = [(name, value) for name, value in figures if name.startswith("resume_word_clocks_")]
    order = [name for name, _ in logic.CASES if name in logic.RESUME_SET]
    assert counts == [(f"resume_word_clocks_{name}", 200 + logic.RESUME_SET.index(name)) for name in order]


@pytest.mark.parametrize("spoil", ["failed", "silent", "missing"])
def test_worst_resume_left_out_when_a_case_is_not_good(spoil, capsys):
    print(f"figures: resume_half_cold {spoil}")
    results = resume_results("resume_full_cold")
    if spoil == "failed":
        results["resume_half_cold"] = case("resume_half_cold", 300, passed=False)
    elif spoil == "silent":
        results["resume_half_cold"] = case("resume_half_cold")
    else:
        del results["resume_half_cold"]
    figures = as_dict(logic.bench_figures(logic.CASES, results, [], reset_result(0)))
    assert "resume_worst_word_clocks" not in figures
    assert "resume_worst_word_clocks not printed" in capsys.readouterr().out
    assert figures["failures"] == (1 if spoil == "failed" else 0)
    assert figures["cases"] == (12 if spoil == "missing" else 13)


@pytest.mark.parametrize("reset, failures, unknown", [
    (reset_result(0), 0, 0),
    (reset_result(3), 1, 3),
    (reset_result(0, passed=False), 1, 0),
])
def test_reset_test_counts(reset, failures, unknown):
    figures = as_dict(logic.bench_figures(logic.CASES, resume_results("resume_full_hot"), [], reset))
    assert figures["failures"] == failures
    assert figures["unknown_outputs"] == unknown


def test_reset_test_that_did_not_run_prints_no_unknown_outputs():
    figures = as_dict(logic.bench_figures(logic.CASES, resume_results("resume_full_hot"), ["reset: no vvp"], None))
    assert "unknown_outputs" not in figures
    assert figures["failures"] == 1


def test_failures_count_every_failed_case_and_error():
    results = {name: case(name, passed=name in ("train_half", "window_four_codes")) for name, _ in logic.CASES[:6]}
    figures = as_dict(logic.bench_figures(logic.CASES, results, ["a: x", "b: y", "c: z"], reset_result(0)))
    assert figures["failures"] == 4 + 3
    assert figures["cases"] == 6


# Whole bench on recorded logs

def case_log(name, count):
    """The recorded resume_full_hot log, renamed to NAME with COUNT word clocks."""
    text = RESUME_LOG.replace("resume_full_hot", name)
    return text.replace("resume_word_clocks = 181", f"resume_word_clocks = {count}").replace(
        "ok, 181 word clocks", f"ok, {count} word clocks")


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """Stand-ins for the compiles, the case runs and the reset test, with the case logs they return."""
    counts = {name: 214 for name in logic.RESUME_SET}
    broken = set()
    plots = []
    folders = {}
    levels = {}

    def compile_bench(workdir, simulator="icarus", top="bond_tb", parameters=None, sources=None, level="-O1"):
        if simulator in broken:
            raise LogicSimError(f"{simulator} compile failed (exit 1)")
        folders[f"compile {simulator}"] = Path(workdir)
        levels[simulator] = level
        return Build(simulator, Path("bench"), Path(workdir), 100.0)

    def run_case(build, name, params_path=None, workdir=None, plusargs=None):
        folders[name] = Path(workdir)
        if name in broken:
            raise LogicSimError(f"case {name}: {build.simulator} exited 1")
        if name == "train_full":
            path = CASES / "train_lanes_log.txt"
        else:
            path = tmp_path / f"{name}.log"
            path.write_text(case_log(name, counts[name]) if name in counts else f"case {name}: PASS\n")
        result = parse_log(path.read_text(), name)
        result.cpu = 1.0
        result.log = path
        return result

    def run_reset(workdir):
        return 0, 2.0, reset_result(0)

    monkeypatch.setattr(logic.logicsim, "compile_bench", compile_bench)
    monkeypatch.setattr(logic.logicsim, "run_case", run_case)
    monkeypatch.setattr(logic, "run_reset", run_reset)
    monkeypatch.setattr(logic.trainplot, "plot_windows", lambda windows, path, title: plots.append((len(windows), path)))
    return {"counts": counts, "broken": broken, "plots": plots, "folders": folders, "levels": levels,
            "workdir": tmp_path / "run"}


def run_main(monkeypatch, capsys, workdir, *arguments):
    monkeypatch.setattr(sys, "argv", ["logic.py", *(["--workdir", str(workdir)] if workdir else []), *arguments])
    code = logic.main()
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            assert name not in figures, f"{name} printed twice"
            figures[name] = float(value)
    return code, figures, out


def test_bench_prints_its_figures(fake_runs, monkeypatch, capsys):
    fake_runs["counts"]["resume_drift_half_hot"] = 233
    code, figures, out = run_main(monkeypatch, capsys, fake_runs["workdir"])
    print(out)
    assert code == 0
    assert figures["resume_worst_word_clocks"] == 233
    assert figures["resume_word_clocks_resume_drift_half_hot"] == 233
    assert (figures["failures"], figures["cases"], figures["unknown_outputs"]) == (0, 44, 0)
    workdir = fake_runs["workdir"]
    assert fake_runs["plots"] == [(17, workdir / "training_windows.png")]
    assert fake_runs["folders"]["compile verilator"] == workdir / "verilator"
    assert fake_runs["folders"]["compile icarus"] == workdir / "icarus"
    assert fake_runs["folders"]["dead_lane"] == workdir / "cases" / "dead_lane"


def test_bench_runs_in_the_signoff_folder(fake_runs, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    code, figures, _ = run_main(monkeypatch, capsys, None, "--cases", "train_full,resume_full_hot")
    assert code == 0
    assert fake_runs["folders"]["resume_full_hot"] == tmp_path / "signoff" / "cases" / "resume_full_hot"
    code, _, _ = run_main(monkeypatch, capsys, fake_runs["workdir"], "--cases", "train_full")
    assert fake_runs["folders"]["train_full"] == fake_runs["workdir"] / "cases" / "train_full"


def test_bench_runs_only_the_named_cases(fake_runs, monkeypatch, capsys):
    code, figures, out = run_main(monkeypatch, capsys, fake_runs["workdir"], "--cases", "resume_half_cold,train_full")
    assert code == 0
    assert figures["cases"] == 2
    assert figures["resume_word_clocks_resume_half_cold"] == 214
    assert "resume_worst_word_clocks" not in figures
    assert set(fake_runs["folders"]) == {"compile verilator", "train_full", "resume_half_cold"}


def test_whole_bench_builds_at_o1_and_a_few_cases_at_og(fake_runs, monkeypatch, capsys):
    code, _, out = run_main(monkeypatch, capsys, fake_runs["workdir"])
    assert code == 0
    assert fake_runs["levels"] == {"icarus": None, "verilator": "-O1"}
    assert "logic: compiling for verilator at -O1" in out

    code, _, out = run_main(monkeypatch, capsys, fake_runs["workdir"], "--cases", "resume_skew_step,no_clock,dead_lane")
    assert code == 0
    assert fake_runs["levels"] == {"icarus": None, "verilator": "-Og"}
    assert "logic: compiling for verilator at -Og" in out


def test_bench_refuses_an_unknown_case(fake_runs, monkeypatch, capsys):
    code, figures, out = run_main(monkeypatch, capsys, fake_runs["workdir"], "--cases", "train_full,train_quarter")
    assert code == 2
    assert "logic: unknown cases train_quarter" in out
    assert figures == {}


def test_bench_counts_every_case_of_a_failed_compile(fake_runs, monkeypatch, capsys):
    fake_runs["broken"].add("icarus")
    code, figures, out = run_main(monkeypatch, capsys, fake_runs["workdir"])
    assert code == 1
    assert (figures["failures"], figures["cases"]) == (1, 43)
    assert "case no_clock: ERROR not compiled" in out


def test_bench_counts_a_case_that_could_not_run(fake_runs, monkeypatch, capsys):
    fake_runs["broken"].add("resume_skew_step")
    code, figures, out = run_main(monkeypatch, capsys, fake_runs["workdir"])
    print(out)
    assert code == 1
    assert (figures["failures"], figures["cases"]) == (1, 43)
    assert "resume_worst_word_clocks" not in figures
    assert "resume_skew_step did not run" in out
