"""Logic testbench runner tests"""

import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rawhide import logicsim
from rawhide.logicsim import LogicSimError, parse_log

CASES = Path(__file__).resolve().parent / "cases"
GOOD_LOG = (CASES / "logic_resume_full_hot_log.txt").read_text()
TINY_TB = CASES / "logicsim_tiny_tb.sv"
BROKEN_TB = CASES / "logicsim_broken_tb.sv"


def without(text, line_start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(line_start)) + "\n"


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# Good log

def test_good_log_passes_with_its_figures_and_checks():
    result = parse_log(GOOD_LOG, "resume_full_hot")
    assert result.passed
    assert result.reason == ""
    assert result.figures == {"training_word_clocks": 2210.0, "resume_word_clocks": 181.0}
    assert len(result.checks) == 8
    assert all(ok for _, ok, _ in result.checks)
    assert result.checks[0] == ("reset_registers", True, "SETTLE 64, TIMEOUT 4096, SB_TIMEOUT 64")
    assert ("resume", True, "181 word clocks from the wake message against 256") in result.checks


def test_good_log_without_the_simulator_notice_passes():
    text = without(GOOD_LOG, "- /")
    assert parse_log(text, "resume_full_hot").passed


def test_figure_forms_are_read():
    text = replaced(GOOD_LOG, "resume_word_clocks = 181", "resume_word_clocks = -1.5e2")
    assert parse_log(text, "resume_full_hot").figures["resume_word_clocks"] == -150.0
    text = replaced(GOOD_LOG, "resume_word_clocks = 181", "resume_word_clocks=0.25")
    assert parse_log(text, "resume_full_hot").figures["resume_word_clocks"] == 0.25


# Missing or wrong last line

def test_missing_last_line_fails():
    text = without(GOOD_LOG, "case resume_full_hot:")
    with pytest.raises(LogicSimError, match="missing last line"):
        parse_log(text, "resume_full_hot")


def test_log_cut_short_fails():
    text = GOOD_LOG.split("check codes_kept")[0]
    with pytest.raises(LogicSimError, match="missing last line"):
        parse_log(text, "resume_full_hot")


def test_last_line_of_another_case_fails():
    with pytest.raises(LogicSimError, match="names case resume_full_hot"):
        parse_log(GOOD_LOG, "resume_full_cold")


def test_text_after_the_last_line_fails():
    with pytest.raises(LogicSimError, match="missing last line"):
        parse_log(GOOD_LOG + "sideband a>b: ACK 0x001 at 9.0 ns\n", "resume_full_hot")


def test_other_dashed_line_after_the_last_line_fails():
    with pytest.raises(LogicSimError, match="missing last line"):
        parse_log(GOOD_LOG + "- lane 3 lost its clock\n", "resume_full_hot")


def test_verdict_printed_twice_fails():
    text = replaced(GOOD_LOG, "check wake_message", "case resume_full_hot: PASS\ncheck wake_message")
    with pytest.raises(LogicSimError, match="verdict before the end"):
        parse_log(text, "resume_full_hot")


def test_empty_log_fails():
    with pytest.raises(LogicSimError, match="empty log"):
        parse_log("\n- bench.sv:1: Verilog $finish\n", "train_full")


# Garbled figures

@pytest.mark.parametrize("value", ["x", " X", "12abc", "", "nan", "inf", "1e999", "1.2.3", "0x1f",
                                   "181 word clocks"])
def test_garbled_figure_fails(value):
    text = replaced(GOOD_LOG, "resume_word_clocks = 181", f"resume_word_clocks ={value}")
    with pytest.raises(LogicSimError, match="resume_word_clocks"):
        parse_log(text, "resume_full_hot")


@pytest.mark.parametrize("line", ["check training: maybe, 12 word clocks", "check training ok",
                                  "check : ok, empty name"])
def test_garbled_check_line_fails(line):
    text = replaced(GOOD_LOG, "check wake_message", line + "\ncheck wake_message")
    with pytest.raises(LogicSimError, match="unparsed check line"):
        parse_log(text, "resume_full_hot")


def test_figure_printed_twice_fails():
    text = replaced(GOOD_LOG, "training_word_clocks = 2210", "training_word_clocks = 2210\ntraining_word_clocks = 2210")
    with pytest.raises(LogicSimError, match="printed twice"):
        parse_log(text, "resume_full_hot")


# Failing cases

def test_failing_case_fails_with_its_reason():
    text = replaced(GOOD_LOG, "check resume: ok, 181", "check resume: FAIL, 301")
    text = replaced(text, "case resume_full_hot: PASS", "case resume_full_hot: FAIL 1 checks, first resume")
    result = parse_log(text, "resume_full_hot")
    assert not result.passed
    assert result.reason == "1 checks, first resume"
    assert ("resume", False, "301 word clocks from the wake message against 256") in result.checks
    assert result.figures["resume_word_clocks"] == 181.0


def test_failed_check_under_a_pass_line_fails():
    text = replaced(GOOD_LOG, "check codes_kept: ok", "check codes_kept: FAIL")
    result = parse_log(text, "resume_full_hot")
    assert not result.passed
    assert "codes_kept" in result.reason


def test_assertion_under_a_pass_line_fails():
    for line in ("ERROR: model/lane_model.sv:120: bit used before it was sent",
                 "[5000] %Error: lane_model.sv:120: Assertion failed in bond_tb.lane[3].model"):
        text = replaced(GOOD_LOG, "check wake_message", line + "\ncheck wake_message")
        result = parse_log(text, "resume_full_hot")
        assert not result.passed
        assert result.reason.startswith("assertion: ")
        assert line.strip() in result.reason


def test_fail_line_without_a_failed_check_fails():
    text = replaced(GOOD_LOG, "case resume_full_hot: PASS", "case resume_full_hot: FAIL 1 checks")
    with pytest.raises(LogicSimError, match="without a failed check"):
        parse_log(text, "resume_full_hot")


# File lists

def test_file_list_keeps_its_order_and_reads_comments(tmp_path):
    for name in ("b.sv", "a.sv"):
        (tmp_path / name).write_text("module m; endmodule\n")
    listing = tmp_path / "files.f"
    listing.write_text("# order matters\nb.sv\n\n// package first\na.sv  // trailing\n")
    assert logicsim.read_file_list(listing, root=tmp_path / "elsewhere") == [tmp_path / "b.sv", tmp_path / "a.sv"]


def test_file_list_with_a_missing_source_fails(tmp_path):
    listing = tmp_path / "files.f"
    listing.write_text("missing.sv\n")
    with pytest.raises(LogicSimError, match="missing source missing.sv"):
        logicsim.read_file_list(listing, root=tmp_path)


def test_missing_or_empty_file_list_fails(tmp_path):
    with pytest.raises(LogicSimError, match="missing file list"):
        logicsim.read_file_list(tmp_path / "files.f", root=tmp_path)
    (tmp_path / "files.f").write_text("# nothing\n")
    with pytest.raises(LogicSimError, match="lists no sources"):
        logicsim.read_file_list(tmp_path / "files.f", root=tmp_path)


def test_file_list_option_fails(tmp_path):
    (tmp_path / "files.f").write_text("+incdir+logic\n")
    with pytest.raises(LogicSimError, match="not supported"):
        logicsim.read_file_list(tmp_path / "files.f", root=tmp_path)


# Runs in Icarus

@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, and the runner's tests need it")
    return logicsim.compile_bench(tmp_path_factory.mktemp("tiny"), "icarus", top="tiny_tb",
                                  sources=[TINY_TB])


@pytest.fixture(params=["tiny", "tiny_verilator"])
def built(request):
    return request.getfixturevalue(request.param)


def test_run_passes(built, tmp_path):
    result = logicsim.run_case(built, "tiny", workdir=tmp_path, plusargs=["+mode=pass"])
    assert result.passed
    assert result.figures == {"count_words": 12.0}
    assert result.log == tmp_path / "tiny.log"
    assert result.cpu >= 0


def test_failing_case(built, tmp_path):
    result = logicsim.run_case(built, "tiny", workdir=tmp_path, plusargs=["+mode=fail"])
    assert not result.passed
    assert result.reason == "1 checks, first second"


def test_assertion_fails_the_case(built, tmp_path):
    result = logicsim.run_case(built, "tiny", workdir=tmp_path, plusargs=["+mode=assert"])
    assert not result.passed
    assert "assertion on purpose" in result.reason


def test_crash_fails(built, tmp_path):
    with pytest.raises(LogicSimError, match="exited 1"):
        logicsim.run_case(built, "tiny", workdir=tmp_path, plusargs=["+mode=crash"])


def test_icarus_unknown_figure_fails(tiny, tmp_path):
    with pytest.raises(LogicSimError, match="count_words"):
        logicsim.run_case(tiny, "tiny", workdir=tmp_path, plusargs=["+mode=garbled"])


def test_icarus_missing_last_line_fails(tiny, tmp_path):
    with pytest.raises(LogicSimError, match="missing last line"):
        logicsim.run_case(tiny, "tiny", workdir=tmp_path, plusargs=["+mode=silent"])


def test_missing_params_file_fails(tiny, tmp_path):
    with pytest.raises(LogicSimError, match="missing params file"):
        logicsim.run_case(tiny, "tiny", params_path=tmp_path / "none.txt", workdir=tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(LogicSimError, match="icarus compile failed"):
        logicsim.compile_bench(tmp_path, "icarus", top="broken_tb", sources=[BROKEN_TB])


def test_failed_compile_leaves_no_old_bench(tmp_path):
    logicsim.compile_bench(tmp_path, "icarus", top="tiny_tb", sources=[TINY_TB])
    with pytest.raises(LogicSimError, match="icarus compile failed"):
        logicsim.compile_bench(tmp_path, "icarus", top="broken_tb", sources=[BROKEN_TB])
    assert not (tmp_path / "bench.vvp").exists()


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(LogicSimError, match="unknown simulator"):
        logicsim.compile_bench(tmp_path, "xcelium", top="tiny_tb", sources=[TINY_TB])


# Runs in Verilator

@pytest.fixture(scope="module")
def tiny_verilator(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, and the runner's tests need it")
    return logicsim.compile_bench(tmp_path_factory.mktemp("tiny_verilator"), "verilator",
                                  top="tiny_tb", sources=[TINY_TB])


@pytest.fixture(scope="module")
def tiny_verilator_og(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, and the runner's tests need it")
    return logicsim.compile_bench(tmp_path_factory.mktemp("tiny_verilator_og"), "verilator",
                                  top="tiny_tb", sources=[TINY_TB], level="-Og")


def build_levels(build):
    """Optimisation flags of the generated code's and of the run-time library's compiles."""
    log = (build.workdir / "compile.log").read_text()
    compiles = [line.split() for line in log.splitlines() if line.startswith(("c++ ", "g++ "))]
    assert not any("-march=native" in words for words in compiles)

    # Find the generated classes, in one __ALL.cpp for a small design or split into vm_classes
    generated = [words for words in compiles if words[-1].endswith(("__ALL.cpp", "vm_classes_0.cpp"))]
    library = [words for words in compiles if words[-1].endswith("/verilated.cpp")]
    assert generated, "no compile of the generated classes in the build log"
    assert library, "no compile of the run-time library in the build log"
    levels = [{word for word in words if re.fullmatch(r"-O\w*", word)} for words in generated + library]
    return levels[:len(generated)], levels[len(generated):]


def test_verilator_build_is_optimised_at_o1_by_default(tiny_verilator):
    print("levels: default build")
    generated, library = build_levels(tiny_verilator)
    assert all(levels == {"-O1"} for levels in generated), generated
    assert all(levels == {"-O1"} for levels in library), library


def test_verilator_build_at_og_keeps_the_library_at_o1(tiny_verilator_og):
    print("levels: build at -Og")
    generated, library = build_levels(tiny_verilator_og)
    assert all(levels == {"-Og"} for levels in generated), generated
    assert all(levels == {"-O1"} for levels in library), library
    result = logicsim.run_case(tiny_verilator_og, "tiny", workdir=tiny_verilator_og.workdir / "run")
    assert result.passed and result.figures == {"count_words": 12.0}


@pytest.mark.parametrize("cases, level", [(1, "-Og"), (4, "-Og"), (19, "-Og"), (20, "-O1"), (38, "-O1")])
def test_build_level_follows_the_cases_served(cases, level):
    assert logicsim.MANY_CASES == 20
    assert logicsim.build_level(cases) == level


@pytest.mark.parametrize("cases", [0, -4, 2.5, None, "4"])
def test_build_level_of_no_case_fails(cases):
    with pytest.raises(LogicSimError, match="at least one case"):
        logicsim.build_level(cases)


def test_verilator_compile_error_fails(tmp_path):
    with pytest.raises(LogicSimError, match="verilator compile failed"):
        logicsim.compile_bench(tmp_path, "verilator", top="broken_tb", sources=[BROKEN_TB])


# Verilator build cache

COUNT_TB = CASES / "logicsim_count_tb.sv"


def count_build(workdir, cache, sources=None, parameters=None):
    return logicsim.compile_bench(workdir, "verilator", top="count_tb", sources=sources or [COUNT_TB],
                                  parameters=parameters, cache=cache)


def test_edited_source_misses_the_cache(tmp_path):
    source = tmp_path / "count_tb.sv"
    shutil.copy(COUNT_TB, source)
    first = count_build(tmp_path / "first", tmp_path / "cache", [source])
    again = count_build(tmp_path / "again", tmp_path / "cache", [source])
    assert not first.cached and first.cpu > 0
    assert again.cached and again.cpu == 0 and again.executable == first.executable
    assert "build cache" in (tmp_path / "again" / "compile.log").read_text()
    assert logicsim.run_case(again, "count", workdir=tmp_path / "run_first").figures["count_words"] == 12

    source.write_text(replaced(source.read_text(), "WORDS = 12", "WORDS = 13"))
    second = count_build(tmp_path / "second", tmp_path / "cache", [source])
    assert not second.cached
    assert second.executable != first.executable
    assert logicsim.run_case(second, "count", workdir=tmp_path / "run_second").figures["count_words"] == 13


class FakeVerilator:
    """Stand-in for Verilator's build that records each build and can fail."""

    def __init__(self, fail=False, seconds=0.0):
        self.builds = []
        self.fail = fail
        self.seconds = seconds

    def __call__(self, command, workdir, log):
        assert command[0] == "verilator"
        objects = Path(command[command.index("-Mdir") + 1])
        top = command[command.index("--top-module") + 1]
        self.builds.append(command)
        time.sleep(self.seconds)
        Path(log).write_text("fake build\n")
        if self.fail:
            return 1, 0.5
        (objects / f"V{top}").write_text(f"build {len(self.builds)}\n")
        return 0, 2.5


@pytest.fixture
def fake(monkeypatch):
    verilator = FakeVerilator()
    monkeypatch.setattr(logicsim, "run_tool", verilator)
    monkeypatch.setattr(logicsim, "tool_versions", lambda: "Verilator 5.046\nc++ 12.4.0\n")
    return verilator


def test_second_build_comes_from_the_cache(tmp_path, fake):
    first = count_build(tmp_path / "first", tmp_path / "cache")
    second = count_build(tmp_path / "second", tmp_path / "cache")
    assert len(fake.builds) == 1
    assert (first.cached, first.cpu) == (False, 2.5)
    assert (second.cached, second.cpu) == (True, 0.0)
    assert second.executable == first.executable
    assert second.workdir == tmp_path / "second"
    assert second.executable.read_text() == "build 1\n"
    assert not (second.executable.parent / "obj").exists()


def test_copied_source_hits_the_cache(tmp_path, fake):
    first = count_build(tmp_path / "first", tmp_path / "cache")
    (tmp_path / "copy").mkdir()
    source = tmp_path / "copy" / COUNT_TB.name
    shutil.copy(COUNT_TB, source)
    assert count_build(tmp_path / "second", tmp_path / "cache", [source]).executable == first.executable
    assert len(fake.builds) == 1


def test_renamed_or_reordered_sources_miss_the_cache(tmp_path, fake):
    renamed = tmp_path / "other_tb.sv"
    shutil.copy(COUNT_TB, renamed)
    count_build(tmp_path / "first", tmp_path / "cache", [COUNT_TB, TINY_TB])
    count_build(tmp_path / "second", tmp_path / "cache", [TINY_TB, COUNT_TB])
    count_build(tmp_path / "third", tmp_path / "cache", [renamed, TINY_TB])
    assert len(fake.builds) == 3


def test_parameter_misses_the_cache(tmp_path, fake):
    count_build(tmp_path / "first", tmp_path / "cache")
    second = count_build(tmp_path / "second", tmp_path / "cache", parameters={"WORDS": 5})
    third = count_build(tmp_path / "third", tmp_path / "cache", parameters={"WORDS": 6})
    assert not second.cached and not third.cached
    assert "-GWORDS=5" in fake.builds[1] and "-GWORDS=6" in fake.builds[2]


def test_new_tool_version_misses_the_cache(tmp_path, fake, monkeypatch):
    first = count_build(tmp_path / "first", tmp_path / "cache")
    monkeypatch.setattr(logicsim, "tool_versions", lambda: "Verilator 5.046\nc++ 14.3.0\n")
    second = count_build(tmp_path / "second", tmp_path / "cache")
    assert not second.cached
    assert second.executable != first.executable


def test_build_cut_short_is_made_again(tmp_path, fake):
    first = count_build(tmp_path / "first", tmp_path / "cache")
    (first.executable.parent / "done").unlink()
    second = count_build(tmp_path / "second", tmp_path / "cache")
    assert not second.cached
    assert second.executable.read_text() == "build 2\n"


def test_concurrent_builds_make_one(tmp_path, fake):
    fake.seconds = 0.5
    with ThreadPoolExecutor(max_workers=3) as pool:
        builds = list(pool.map(lambda index: count_build(tmp_path / f"bench{index}", tmp_path / "cache"),
                               range(3)))
    assert len(fake.builds) == 1
    assert sorted(build.cached for build in builds) == [False, True, True]
    assert len({build.executable for build in builds}) == 1


def test_failed_build_leaves_no_entry(tmp_path, fake):
    fake.fail = True
    with pytest.raises(LogicSimError, match="verilator compile failed"):
        count_build(tmp_path / "bench", tmp_path / "cache")
    assert [path.name for path in (tmp_path / "cache").iterdir() if path.is_dir()] == []
    fake.fail = False
    assert not count_build(tmp_path / "bench", tmp_path / "cache").cached


def test_level_reaches_the_build_and_its_key(tmp_path, fake):
    first = count_build(tmp_path / "first", tmp_path / "cache")
    quick = logicsim.compile_bench(tmp_path / "quick", "verilator", top="count_tb", sources=[COUNT_TB],
                                   cache=tmp_path / "cache", level="-Og")
    assert not quick.cached and quick.executable != first.executable
    flags = [[command[index + 1] for index, word in enumerate(command) if word == "-MAKEFLAGS"]
             for command in fake.builds]
    assert flags == [["OPT_FAST=-O1", "OPT_GLOBAL=-O1"], ["OPT_FAST=-Og", "OPT_GLOBAL=-O1"]]


def test_unknown_level_fails(tmp_path, fake):
    for level in ("-O3", "O1", None):
        with pytest.raises(LogicSimError, match="unknown optimisation level"):
            logicsim.compile_bench(tmp_path / "bench", "verilator", top="count_tb", sources=[COUNT_TB],
                                   cache=tmp_path / "cache", level=level)
    assert fake.builds == []


def test_missing_source_fails(tmp_path, fake):
    with pytest.raises(LogicSimError, match="missing source"):
        count_build(tmp_path / "bench", tmp_path / "cache", [tmp_path / "none.sv"])
    assert fake.builds == []
