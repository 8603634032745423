"""Logic testbench runs"""

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TB_FILES = ["tb/die_clocks.sv", "tb/apb_master.sv", "tb/sideband_channel.sv", "tb/bond_tb.sv"]
FILE_LISTS = ["model/files.f", "logic/files.f"]
SIMULATORS = ("icarus", "verilator")

# C++ optimisation of the Verilator build
# The generated code is built at -O1 for a build that serves many cases and at -Og for one that
# serves a few, because -Og builds faster and runs slower. The run-time library stays at -O1,
# which costs a few seconds and speeds every case. Never add -march=native, which gcc 12.2
# miscompiles on some hosts.
VERILATOR_LEVELS = ("-O1", "-Og")
VERILATOR_LIBRARY_LEVEL = "-O1"
MANY_CASES = 20

LAST_LINE = re.compile(r"^case (\S+): (PASS|FAIL)(?: (.*))?$")
CHECK_LINE = re.compile(r"^check (\S+): (ok|FAIL), ?(.*)$")
FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) *=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ASSERTION_LINE = re.compile(r"^(ERROR|FATAL):|^\[\d+\] %Error|^%Error")

# Lines that the simulators add after the bench's own last line
SIMULATOR_NOTICE = re.compile(r"^- \S+:\d+: Verilog \$finish$|^- S i m u l a t i o n|^- Verilator:")


class LogicSimError(RuntimeError):
    pass


@dataclass
class Build:
    simulator: str
    executable: Path
    workdir: Path
    cpu: float
    cached: bool = False


@dataclass
class CaseResult:
    name: str
    passed: bool
    reason: str
    checks: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    cpu: float = 0.0
    log: Path = None


def read_file_list(path, root=ROOT):
    """Source files of a files.f, in order, relative to the project's root or to the list."""
    path = Path(path)
    if not path.is_file():
        raise LogicSimError(f"missing file list {path}")
    files = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("//")[0].split("#")[0].strip()
        if not line:
            continue
        if line.startswith(("+", "-")):
            raise LogicSimError(f"{path}:{number}: option {line!r} is not supported, list files only")
        for candidate in (Path(root) / line, path.parent / line):
            if candidate.is_file():
                files.append(candidate.resolve())
                break
        else:
            raise LogicSimError(f"{path}:{number}: missing source {line}")
    if not files:
        raise LogicSimError(f"{path} lists no sources")
    return files


def bench_sources(root=ROOT):
    """The model's and the logic's sources in their own order, then the testbench."""
    files = []
    for name in FILE_LISTS:
        files += read_file_list(Path(root) / name, root)
    for name in TB_FILES:
        path = Path(root) / name
        if not path.is_file():
            raise LogicSimError(f"missing testbench file {path}")
        files.append(path)
    return files


def run_tool(command, workdir, log):
    """Run one tool to completion and return its exit code and CPU seconds."""
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(command, cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError as exc:
            raise LogicSimError(f"{command[0]} is not on PATH") from exc
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def tail(path, lines=15):
    text = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def tool_versions(compiler=None):
    """Version and set-up of Verilator and of the C++ compiler that its makefiles call."""
    compiler = compiler or os.environ.get("CXX", "c++")
    text = []
    for command in (["verilator", "-V"], [compiler, "--version"]):
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError as exc:
            raise LogicSimError(f"{command[0]} is not on PATH") from exc
        if done.returncode != 0:
            raise LogicSimError(f"{' '.join(command)} exited {done.returncode}")
        text.append(done.stdout)
    return "\n".join(text)


def build_key(options, sources, versions):
    """Hash of everything that a Verilator build depends on.

    Sources count by their name, order and contents, not by their folder, so that a copy of the
    sources in another folder gives the same key.
    """
    digest = hashlib.sha256()
    digest.update(versions.encode())
    for option in options:
        digest.update(b"option\0" + option.encode() + b"\0")
    for source in sources:
        source = Path(source)
        digest.update(b"source\0" + source.name.encode() + b"\0")
        digest.update(hashlib.sha256(source.read_bytes()).digest())
    return digest.hexdigest()[:40]


def verilator_build(options, sources, top, log, cache):
    """Executable of a Verilator build from the cache, built into it when missing.

    Returns the executable, the CPU seconds spent here and whether the cache held the build. A
    lock file per key lets concurrent benches build each key once: the others wait for it.
    """
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    key = build_key(options, sources, tool_versions())
    entry = cache / key
    executable = entry / f"V{top}"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # Take a finished build
        # The marker is written last, so an entry without it is a build that was cut short.
        if (entry / "done").is_file() and executable.is_file():
            shutil.copyfile(entry / "compile.log", log)
            with open(log, "a") as out:
                out.write(f"build cache: {entry} (key {key})\n")
            return executable, 0.0, True

        # Build into a fresh folder, then keep only the executable and the log
        partial = cache / f"{key}.partial"
        for folder in (entry, partial):
            if folder.exists():
                shutil.rmtree(folder)
        objects = partial / "obj"
        objects.mkdir(parents=True)
        command = ["verilator", *options, "-Mdir", str(objects), *sources]
        code, cpu = run_tool(command, partial.parent, log)
        if code != 0 or not (objects / f"V{top}").is_file():
            shutil.rmtree(partial, ignore_errors=True)
            raise LogicSimError(f"verilator compile failed (exit {code}), see {log}:\n{tail(log)}")
        (objects / f"V{top}").rename(partial / f"V{top}")
        shutil.rmtree(objects)
        shutil.copyfile(log, partial / "compile.log")
        (partial / "done").write_text(key + "\n")
        partial.rename(entry)
    with open(log, "a") as out:
        out.write(f"build cache: {entry} (key {key}), built in {cpu:.1f} CPU s\n")
    return executable, cpu, False


def build_level(cases):
    """C++ optimisation level of a Verilator build that serves this many cases.

    Below MANY_CASES the CPU that -Og saves in the build outweighs what its slower cases cost.
    """
    if not isinstance(cases, int) or cases < 1:
        raise LogicSimError(f"a Verilator build must serve at least one case, not {cases!r}")
    return VERILATOR_LEVELS[0] if cases >= MANY_CASES else VERILATOR_LEVELS[1]


def compile_bench(workdir, simulator="icarus", top="bond_tb", parameters=None, sources=None, cache=None,
                  level=VERILATOR_LEVELS[0]):
    """Compile the testbench into workdir. Raises LogicSimError on any compile error.

    A Verilator build is taken from the build cache (workdir/cache unless given) when one of the
    same sources, parameters, options and tools is there, and made there otherwise. The default
    cache lies in the caller's own folder, so benches share no builds and only a second compile
    in the same folder finds one. level is the C++ optimisation of Verilator's generated code
    (see build_level), and Icarus ignores it.
    """
    if simulator not in SIMULATORS:
        raise LogicSimError(f"unknown simulator {simulator!r}, use one of {', '.join(SIMULATORS)}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(s).resolve()) for s in (sources if sources is not None else bench_sources())]
    parameters = parameters or {}
    log = workdir / "compile.log"

    # Build in Verilator through the cache
    if simulator == "verilator":
        options = ["--binary", "--timing", "--top-module", top, "--build-jobs", "1",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style"]
        if level not in VERILATOR_LEVELS:
            raise LogicSimError(f"unknown optimisation level {level!r}, use one of {', '.join(VERILATOR_LEVELS)}")
        options += ["-MAKEFLAGS", f"OPT_FAST={level}", "-MAKEFLAGS", f"OPT_GLOBAL={VERILATOR_LIBRARY_LEVEL}"]
        options += [f"-G{name}={value}" for name, value in parameters.items()]
        missing = [source for source in sources if not Path(source).is_file()]
        if missing:
            raise LogicSimError(f"missing source {missing[0]}")
        executable, cpu, cached = verilator_build(options, sources, top, log, cache or workdir / "cache")
        return Build(simulator, executable, workdir, cpu, cached)

    # Build in Icarus
    # An executable left by an earlier compile is removed first, so that it is never run.
    executable = workdir / "bench.vvp"
    executable.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(executable), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += sources
    code, cpu = run_tool(command, workdir, log)
    if code != 0 or not executable.is_file():
        raise LogicSimError(f"{simulator} compile failed (exit {code}), see {log}:\n{tail(log)}")
    return Build(simulator, executable, workdir, cpu)


def run_case(build, case, params_path=None, workdir=None, plusargs=None):
    """Run one case of a compiled bench and return its parsed result.

    Raises LogicSimError when the simulation crashes or its log cannot be read.
    """
    workdir = Path(workdir or build.workdir / case).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / f"{case}.log"
    arguments = [f"+case={case}"]
    if params_path is not None:
        params_path = Path(params_path).resolve()
        if not params_path.is_file():
            raise LogicSimError(f"missing params file {params_path}")
        arguments.append(f"+params={params_path}")

    if build.simulator == "icarus":
        command = ["vvp", "-n", str(build.executable)]
    else:
        command = [str(build.executable), "+verilator+quiet", "+verilator+error+limit+100000"]
    command += arguments + list(plusargs or [])

    code, cpu = run_tool(command, workdir, log)
    text = log.read_text(errors="replace")
    if code != 0:
        raise LogicSimError(f"case {case}: {build.simulator} exited {code}, see {log}:\n{tail(log)}")
    result = parse_log(text, case)
    result.cpu = cpu
    result.log = log
    return result


def parse_figure(name, value, where):
    value = value.strip()
    if not NUMBER.match(value):
        raise LogicSimError(f"{where}: figure {name} has no number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise LogicSimError(f"{where}: figure {name} is not finite: {value!r}")
    return number


def parse_log(text, case, where=None):
    """Read a case's log: checks, figures, assertion messages and the last line."""
    where = where or f"case {case}"
    lines = [line.rstrip() for line in text.splitlines()]
    lines = [line for line in lines if line.strip() and not SIMULATOR_NOTICE.match(line)]
    if not lines:
        raise LogicSimError(f"{where}: empty log")

    # The last line names the case and its verdict
    last = LAST_LINE.match(lines[-1])
    if not last:
        raise LogicSimError(f"{where}: missing last line 'case {case}: PASS|FAIL', got {lines[-1]!r}")
    if last.group(1) != case:
        raise LogicSimError(f"{where}: last line names case {last.group(1)}, not {case}")

    checks = []
    figures = {}
    assertions = []
    for line in lines[:-1]:
        if LAST_LINE.match(line):
            raise LogicSimError(f"{where}: verdict before the end: {line!r}")
        check = CHECK_LINE.match(line)
        if check:
            checks.append((check.group(1), check.group(2) == "ok", check.group(3)))
            continue
        if line.startswith("check "):
            raise LogicSimError(f"{where}: unparsed check line {line!r}")
        figure = FIGURE_LINE.match(line)
        if figure:
            name = figure.group(1)
            if name in figures:
                raise LogicSimError(f"{where}: figure {name} printed twice")
            figures[name] = parse_figure(name, figure.group(2), where)
            continue
        if ASSERTION_LINE.match(line):
            assertions.append(line.strip())

    # Any failed check or assertion fails the case, whatever the last line says
    failed = [name for name, ok, _ in checks if not ok]
    passed = last.group(2) == "PASS" and not failed and not assertions
    if passed:
        reason = ""
    elif last.group(2) == "FAIL":
        reason = last.group(3) or "failed"
    elif failed:
        reason = f"check {failed[0]} failed under a PASS line"
    else:
        reason = f"assertion: {assertions[0]}"
    if last.group(2) == "FAIL" and not failed and not assertions:
        raise LogicSimError(f"{where}: FAIL line without a failed check")
    return CaseResult(case, passed, reason, checks, figures)


def worst_resume(results, names, figure="resume_word_clocks"):
    """Worst resume count over the named cases.

    Raises LogicSimError when the set is empty or a case of it did not run, failed or printed no
    count, because the worst of the others would then pass for the whole set.
    """
    if not names:
        raise LogicSimError("no resume cases to take the worst of")
    counts = []
    for name in names:
        result = results.get(name)
        if result is None:
            raise LogicSimError(f"case {name} did not run")
        if not result.passed:
            raise LogicSimError(f"case {name} failed ({result.reason})")
        if figure not in result.figures:
            raise LogicSimError(f"case {name} printed no {figure}")
        counts.append(result.figures[figure])
    return max(counts)
