"""ngspice runner, raw file and figure parsing tests"""

import inspect
import os
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from rawhide import spice
from rawhide.spice import SpiceError, parse_figures, read_raw

TIME = np.array([0.0, 1e-12, 3e-12, 3e-12, 7e-12])
VA = np.array([0.0, 0.1, 0.3, 0.35, 1.2])
VB = np.array([1.2, 1.1, 0.9, 0.85, -0.25])


def header(names, points, plotname="Transient Analysis", flags="real", kinds=None):
    """Raw file header laid out as ngspice 45 writes it."""
    kinds = kinds or ["time"] + ["voltage"] * (len(names) - 1)
    lines = ["Title: tiny raw",
             "Date: Thu Jan  1 00:00:00  1970",
             f"Plotname: {plotname}",
             f"Flags: {flags}",
             f"No. Variables: {len(names)}",
             f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    return "\n".join(lines) + "\n"


def ascii_raw(names, columns, **options):
    rows = np.column_stack(columns)
    text = header(names, len(rows), **options) + "Values:\n"
    for index, row in enumerate(rows):
        cells = [f"{x.real:.15e},{x.imag:.15e}" if np.iscomplexobj(rows) else f"{x:.15e}" for x in row]
        text += f" {index}\t" + "\n\t".join(cells) + "\n\n"
    return text.encode("latin-1")


def binary_raw(names, columns, **options):
    rows = np.column_stack(columns)
    dtype = np.complex128 if np.iscomplexobj(rows) else np.float64
    return (header(names, len(rows), **options) + "Binary:\n").encode("latin-1") + rows.astype(dtype).tobytes()


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# Well-formed files

@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_transient(tmp_path, make):
    path = write(tmp_path, "tran.raw", make(["time", "V(a)", "v(b)"], [TIME, VA, VB]))
    plot = read_raw(path)
    print("read", sorted(plot), "from", path.name)
    assert sorted(plot) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(plot["time"], TIME)
    assert np.allclose(plot["v(a)"], VA, rtol=1e-14, atol=0)
    assert np.allclose(plot["v(b)"], VB, rtol=1e-14, atol=0)
    assert plot["v(a)"].dtype == np.float64


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_complex(tmp_path, make):
    frequency = np.array([1e6, 1e9]) + 0j
    gain = np.array([0.5 - 0.25j, -0.125 + 2j])
    data = make(["frequency", "v(out)"], [frequency, gain], plotname="AC Analysis", flags="complex",
                kinds=["frequency", "voltage"])
    plot = read_raw(write(tmp_path, "ac.raw", data))
    assert np.iscomplexobj(plot["v(out)"])
    assert np.allclose(plot["v(out)"], gain, rtol=1e-14, atol=0)
    assert np.allclose(plot["frequency"].real, [1e6, 1e9], rtol=1e-14, atol=0)


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_operating_point(tmp_path, make):
    data = make(["v(x)", "i(vdd)"], [np.array([0.6]), np.array([-2.5e-3])], plotname="Operating Point",
                kinds=["voltage", "current"])
    plot = read_raw(write(tmp_path, "op.raw", data))
    assert plot["v(x)"].tolist() == [0.6]
    assert plot["i(vdd)"].tolist() == [-2.5e-3]


def test_read_raw_keeps_last_plot(tmp_path):
    first = binary_raw(["v(x)"], [np.array([1.0, 2.0])], plotname="Operating Point", kinds=["voltage"])
    second = binary_raw(["time", "v(a)"], [TIME, VA])
    plot = read_raw(write(tmp_path, "two.raw", first + second))
    assert sorted(plot) == ["time", "v(a)"]
    assert np.array_equal(plot["v(a)"], VA)

    # Plots apart by a line end
    plot = read_raw(write(tmp_path, "apart.raw", first + b"\n" + second))
    assert np.array_equal(plot["v(a)"], VA)


# Missing, cut short or garbled files

def test_read_raw_missing(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_header_cut_short(tmp_path, make):
    data = make(["time", "v(a)"], [TIME, VA])
    with pytest.raises(SpiceError):
        read_raw(write(tmp_path, "cut.raw", data[:60]))


def test_read_raw_binary_cut_short(tmp_path):
    data = binary_raw(["time", "v(a)", "v(b)"], [TIME, VA, VB])
    for cut in (8, 24, 100):
        print("binary cut by", cut, "bytes")
        with pytest.raises(SpiceError, match="cut short"):
            read_raw(write(tmp_path, "cut.raw", data[:-cut]))


def test_read_raw_ascii_cut_between_rows(tmp_path):
    data = ascii_raw(["time", "v(a)", "v(b)"], [TIME, VA, VB])
    cut = data[:data.index(b" 3\t")]
    with pytest.raises(SpiceError):
        read_raw(write(tmp_path, "cut.raw", cut))


def test_read_raw_ascii_cut_inside_last_number(tmp_path):
    data = ascii_raw(["time", "v(a)", "v(b)"], [TIME, VA, VB])
    cut = data[:data.rindex(b"e-01")]
    with pytest.raises(SpiceError):
        read_raw(write(tmp_path, "cut.raw", cut))


def test_read_raw_ascii_garbled_number(tmp_path):
    data = ascii_raw(["time", "v(a)", "v(b)"], [TIME, VA, VB]).replace(b"3.500000000000000e-01", b"3.5000#0x0000e-01")
    with pytest.raises(SpiceError):
        read_raw(write(tmp_path, "garbled.raw", data))


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_garbled_header(tmp_path, make):
    data = make(["time", "v(a)", "v(b)"], [TIME, VA, VB])
    with pytest.raises(SpiceError):
        read_raw(write(tmp_path, "points.raw", data.replace(b"No. Points: 5", b"No. Points: five")))
    with pytest.raises(SpiceError, match="bad variable line"):
        read_raw(write(tmp_path, "names.raw", data.replace(b"\t1\tv(a)\tvoltage", b"\t1")))
    with pytest.raises(SpiceError, match="3 names for 4 variables"):
        read_raw(write(tmp_path, "variables.raw", data.replace(b"No. Variables: 3", b"No. Variables: 4")))
    with pytest.raises(SpiceError):
        read_raw(write(tmp_path, "empty.raw", b""))
    with pytest.raises(SpiceError, match="bad variable line '.*v.a.'$"):
        read_raw(write(tmp_path, "short.raw", data.replace(b"\t1\tv(a)\tvoltage", b"\t1\tv(a)")))
    with pytest.raises(SpiceError, match="garbled header line 'Flags real'"):
        read_raw(write(tmp_path, "flags.raw", data.replace(b"Flags: real", b"Flags real")))
    with pytest.raises(SpiceError, match="bad variable line"):
        read_raw(write(tmp_path, "early.raw", data.replace(b"Flags: real", b"\t0\ttime\ttime")))


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_takes_a_colon_in_a_name(tmp_path, make):
    plot = read_raw(write(tmp_path, "colon.raw", make(["time", "v(x1:int)"], [TIME, VA])))
    assert np.array_equal(plot["v(x1:int)"], VA)


def test_read_raw_refuses_a_run_without_variables(tmp_path):
    data = header(["time"], 5).replace("No. Variables: 1", "No. Variables: 0").replace("\t0\ttime\ttime\n", "")
    with pytest.raises(SpiceError, match="0 variables and 5 points"):
        read_raw(write(tmp_path, "none.raw", (data + "Binary:\n").encode("latin-1")))


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_without_points(tmp_path, make):
    data = make(["time", "v(a)"], [TIME[:0], VA[:0]])
    print("header of a run with no points:", data.splitlines()[5])
    with pytest.raises(SpiceError, match="2 variables and 0 points"):
        read_raw(write(tmp_path, "empty.raw", data))


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_read_raw_time_running_back(tmp_path, make):
    back = TIME.copy()
    back[[1, 2]] = back[[2, 1]]
    with pytest.raises(SpiceError, match="decreases after point 1"):
        read_raw(write(tmp_path, "back.raw", make(["time", "v(a)"], [back, VA])))
    broken = TIME.copy()
    broken[2] = np.nan
    with pytest.raises(SpiceError, match="trace time holds 1 non-finite"):
        read_raw(write(tmp_path, "nan.raw", make(["time", "v(a)"], [broken, VA])))


def test_read_raw_trace_missing(tmp_path):
    plot = read_raw(write(tmp_path, "tiny.raw", binary_raw(["time", "v(a)", "v(b)"], [TIME, VA, VB])))
    assert np.array_equal(plot["v(a)"], VA)
    with pytest.raises(SpiceError, match=r"tiny.raw: no trace v\(c\)"):
        plot["v(c)"]
    assert "v(c)" not in plot


# A 20 ns run on a 0.1 ns grid, spoiled over the last point, the last 5 ns, half or all of it
LONG_TIME = 1e-10 * np.arange(201)
SPOILED = {"last point": LONG_TIME >= 20e-9 - 1e-15, "last 5 ns": LONG_TIME > 15e-9 + 1e-15,
           "second half": LONG_TIME >= 10e-9 - 1e-15, "whole trace": LONG_TIME >= 0}


@pytest.mark.parametrize("make", [ascii_raw, binary_raw], ids=["ascii", "binary"])
@pytest.mark.parametrize("span, value", [(span, value) for span in SPOILED for value in (np.nan, np.inf)])
def test_read_raw_refuses_non_finite_values(tmp_path, make, span, value):
    clean = np.sin(LONG_TIME * 1e9)
    spoiled = np.where(SPOILED[span], value, clean)
    count = np.count_nonzero(SPOILED[span])
    data = make(["time", "v(a)", "v(b)"], [LONG_TIME, clean, spoiled])
    with pytest.raises(SpiceError, match=rf"spoiled.raw: trace v\(b\) holds {count} non-finite values$"):
        read_raw(write(tmp_path, "spoiled.raw", data))


def test_read_raw_names_every_spoiled_trace(tmp_path):
    spoiled = VB.copy()
    spoiled[3] = np.inf
    data = binary_raw(["time", "v(a)", "v(b)"], [TIME, np.full(TIME.size, np.nan), spoiled])
    with pytest.raises(SpiceError, match=r"trace v\(a\) holds 5 non-finite values, trace v\(b\) holds 1 "):
        read_raw(write(tmp_path, "two.raw", data))


def test_read_raw_refuses_a_complex_nan(tmp_path):
    values = (VA + 1j * VB).astype(complex)
    values[4] = complex(0.1, np.nan)
    data = binary_raw(["frequency", "v(a)"], [TIME + 1.0, values], flags="complex", plotname="AC Analysis")
    with pytest.raises(SpiceError, match=r"trace v\(a\) holds 1 non-finite"):
        read_raw(write(tmp_path, "ac.raw", data))


def test_read_raw_refuses_a_name_given_twice(tmp_path):
    with pytest.raises(SpiceError, match="garbled header, a variable name is given twice"):
        read_raw(write(tmp_path, "twice.raw", binary_raw(["time", "v(a)", "v(a)"], [TIME, VA, VB])))


# Figures from a log

LOG = """Circuit: eye bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
eye_width = 4.123000e+02
eye_height = 1.875e2
vcm = -3.5
note: eye_width printed in ps
Error-free run
dcd = 12.5
dcd = 13.25
"""


def test_parse_figures():
    figures = parse_figures(LOG)
    print("figures", figures)
    assert figures == {"eye_width": 412.3, "eye_height": 187.5, "vcm": -3.5, "dcd": 13.25}


def test_parse_figures_skips_lines_with_trailing_text():
    figures = parse_figures("tdelay = 1.5e-10 targ= 2e-9 trig= 1.85e-9\nvod = 150\n")
    assert figures == {"vod": 150.0}


def test_parse_figures_does_not_turn_failures_into_numbers():
    figures = parse_figures("vod = nan\nvcm = \neye_width = 401\n")
    assert figures == {"eye_width": 401.0}
    with pytest.raises(SpiceError, match="vod has a garbled number '1.2.3'"):
        parse_figures("vod = 1.2.3\n")
    with pytest.raises(SpiceError, match="eye_width"):
        parse_figures("vcm = 3\neye_width = 4-1\n")


# Log checks

def test_check_log_passes_gmin_warning():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Warning: singular matrix:  check nodes a and b\n\nNo. of Data Rows : 18731\n")
    spice.check_log(text, "run")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b foo",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
    "run simulation(s) aborted",
    "Warning: Model issue on line 3 :\n Unknown model type psp103va - ignored",
])
def test_check_log_fails_on_errors(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: lane\n" + line + "\n", "run")


def test_check_log_names_the_error_line_after_a_blank_line():
    with pytest.raises(spice.SpiceError, match="Error: unknown subckt"):
        spice.check_log("Circuit: lane\n\n  Error: unknown subckt: x1 a b foo\n", "run")


@pytest.mark.parametrize("tail", ["\nDoing analysis at TEMP = 27\n", ""])
def test_check_log_names_only_the_error_line(tail):
    with pytest.raises(spice.SpiceError) as caught:
        spice.check_log("Circuit: lane\nError: no such vector v(x)" + tail, "run")
    assert str(caught.value) == "run: Error: no such vector v(x)"


# Corner from signoff

SIGNOFF_ENV = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "110",
               "SIGNOFF_PROCESS": "ss", "SIGNOFF_SEED": "7"}


def test_corner_from_env(tmp_path, monkeypatch):
    for name, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(name, value)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    corner = spice.corner_from_env()
    assert (corner.name, corner.process, corner.vdd, corner.temp, corner.seed) == ("ss_hot", "ss", 1.14, 110.0, "7")
    assert corner.workdir == tmp_path / "run"

    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SpiceError, match="missing file .*cells.spice"):
        spice.corner_from_env()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SpiceError, match="not run by signoff: missing SIGNOFF_TEMP"):
        spice.corner_from_env()


# Runs of a stand-in ngspice

FAKE = Path(__file__).resolve().parent / "cases" / "fake_ngspice.py"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put the stand-in first on PATH and a kit with empty model binaries under PDK_ROOT."""
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        (osdi / model).write_bytes(b"")
    tools = tmp_path / "bin"
    tools.mkdir()
    command = tools / "ngspice"
    command.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE}" "$@"\n')
    command.chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return tmp_path


def deck(*directives):
    return "\n".join(["stand-in deck"] + [f"* fake {line}" for line in directives] + [".end"]) + "\n"


def own_usage(log):
    figures = parse_figures(log)
    return figures["fake_user"], figures["fake_system"]


def test_run_deck_writes_deck_and_set_up(fake_ngspice):
    workdir = fake_ngspice / "run"
    log, cpu, wall = spice.run_deck(deck("say eye = 1"), workdir, "first")
    print("cpu", cpu, "wall", wall)
    assert (workdir / "first.sp").read_text().startswith("stand-in deck")
    assert "set num_threads=1" in (workdir / ".spiceinit").read_text()
    assert (workdir / "first.log").read_text() == log
    assert parse_figures(log)["eye"] == 1.0
    assert 0 < cpu < 5 and 0 < wall < 60
    assert (workdir / ".spiceinit").read_text().endswith("\n")


def test_run_deck_runs_again_in_its_own_folder(fake_ngspice):
    folder = fake_ngspice / "one" / "two"
    for _ in range(2):
        spice.run_deck(deck(), folder, "tiny")
    assert (folder / "tiny.log").is_file()


def test_run_deck_stops_ngspice_when_interrupted(fake_ngspice, monkeypatch):
    started = []

    def interrupted(pid, options):
        started.append(pid)
        raise KeyboardInterrupt

    monkeypatch.setattr(spice.os, "wait4", interrupted)
    with pytest.raises(KeyboardInterrupt):
        spice.run_deck(deck("burn 100000000"), fake_ngspice / "stopped", "long")
    assert len(started) == 1
    with pytest.raises(ProcessLookupError):
        os.kill(started[0], 0)


def test_run_deck_counts_user_and_system_time(fake_ngspice):
    log, cpu, _ = spice.run_deck(deck("burn 4000000", "read 12000"), fake_ngspice / "run", "busy")
    user, system = own_usage(log)
    print(f"child reports {user:.3f} s user and {system:.3f} s system, runner {cpu:.3f} s")
    assert user > 0.1 and system > 0.1
    assert user + system - 0.02 <= cpu <= user + system + 0.5


def test_run_deck_does_not_count_other_children(fake_ngspice):
    release = fake_ngspice / "release"
    results = {}

    # Hold one run open while another is run and reaped beside it
    def waiting_run():
        results["waiting"] = spice.run_deck(deck(f"wait {release}"), fake_ngspice / "waiting", "waiting")

    thread = threading.Thread(target=waiting_run)
    thread.start()
    try:
        busy_log, busy_cpu, _ = spice.run_deck(deck("burn 12000000"), fake_ngspice / "busy", "busy")
    finally:
        release.write_text("")
        thread.join()
    waiting_log, waiting_cpu, _ = results["waiting"]
    print(f"busy run {busy_cpu:.3f} s, waiting run {waiting_cpu:.3f} s")
    busy_user, busy_system = own_usage(busy_log)
    waiting_user, waiting_system = own_usage(waiting_log)
    assert busy_cpu >= busy_user + busy_system - 0.02
    assert busy_cpu > 0.3
    assert waiting_cpu <= waiting_user + waiting_system + 0.2
    assert waiting_cpu < busy_cpu / 2


def test_run_deck_has_no_time_out():
    assert list(inspect.signature(spice.run_deck).parameters) == ["deck_text", "workdir", "name"]


def test_run_deck_fails_on_exit_code(fake_ngspice):
    with pytest.raises(SpiceError, match="exited 3"):
        spice.run_deck(deck("exit 3"), fake_ngspice / "run", "broken")


def test_run_deck_fails_on_error_line(fake_ngspice):
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.run_deck(deck("say Error: unknown subckt: x1 a b foo"), fake_ngspice / "run", "broken")


def test_run_deck_without_ngspice(fake_ngspice, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice / "empty"))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run_deck(deck("say hello"), fake_ngspice / "run", "lost")


def test_run_deck_without_models(fake_ngspice):
    (fake_ngspice / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi").unlink()
    with pytest.raises(SpiceError, match="r3_cmc"):
        spice.run_deck(deck("say hello"), fake_ngspice / "run", "bare")
