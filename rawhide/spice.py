"""ngspice runs for command benches"""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines in an ngspice log that void a run
# A "singular matrix" warning during gmin stepping is not among them, because ngspice goes on to
# a true operating point; a run that really fails prints an Error line or no raw file.
ERROR_PATTERNS = [
    re.compile(r"^[ \t]*Error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"Simulation interrupted due to error", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"Unknown model type", re.IGNORECASE),
    re.compile(r"doAnalyses: .*Timestep too small", re.IGNORECASE),
]


class SpiceError(RuntimeError):
    pass


class Waveform(dict):
    """Traces of one raw file, which raise SpiceError for a missing trace."""

    def __init__(self, path, traces):
        super().__init__(traces)
        self.path = path

    def __missing__(self, name):
        raise SpiceError(f"{self.path}: no trace {name}")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    seed: str


def corner_from_env():
    """Read the corner that signoff hands to a command bench."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                           "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(k)]
    if missing:
        raise SpiceError("not run by signoff: missing " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"missing file {path}")
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ.get("SIGNOFF_PROCESS", ""),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=header,
        netlist=netlist,
        workdir=Path(os.environ["SIGNOFF_DIR"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
    )


def spiceinit_text():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["* ngspice set-up for SG13G2 runs",
             "set num_threads=1"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / model
        if not path.is_file():
            raise SpiceError(f"missing model binary {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def run_deck(deck_text, workdir, name):
    """Write deck_text as NAME.sp in workdir and run ngspice on it in batch.

    Returns the log text, the CPU seconds of this ngspice process alone and the wall seconds.
    Raises SpiceError on a non-zero exit or an error line in the log.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    wall = time.monotonic()

    # Reap the child with wait4 to get its own usage
    # The totals of os.times() would also count every other child reaped meanwhile, for example
    # the other parts of a bench that runs several decks side by side.
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                       stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError as exc:
            raise SpiceError(f"{name}: ngspice is not on PATH") from exc
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {process.returncode}; see {log}")
    check_log(text, f"{name} (see {log})")
    return text, cpu, time.monotonic() - wall


def check_log(text, name):
    """Raise SpiceError if an ngspice log shows a failed run."""
    for pattern in ERROR_PATTERNS:
        match = pattern.search(text)
        if match:
            end = text.find("\n", match.start())
            line = text[match.start():end if end >= 0 else len(text)]
            raise SpiceError(f"{name}: {line.strip()}")


def read_raw(path):
    """Read an ngspice raw file (binary or ascii). Return {name: np.ndarray}.

    Complex data come back as complex arrays; the scale (time or frequency) is under its own name.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing raw file {path}")
    data = path.read_bytes()
    plots = []
    pos = 0
    while pos < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", pos)
            if end < 0:
                raise SpiceError(f"{path}: header cut short")
            line = data[pos:end].decode("latin-1")
            pos = end + 1
            if line.startswith("Binary:") or line.startswith("Values:"):
                kind = line[:-1].lower()
                break
            if line.startswith("\t"):
                parts = line.split()
                if "no. variables" not in header or len(parts) < 3:
                    raise SpiceError(f"{path}: bad variable line {line!r}")
                names.append(parts[1].lower())
            elif ":" in line:
                key, _, value = line.partition(":")
                header[key.strip().lower()] = value.strip()
            else:
                raise SpiceError(f"{path}: garbled header line {line!r}")
        try:
            nvars = int(header["no. variables"])
            npoints = int(header["no. points"])
        except (KeyError, ValueError) as exc:
            raise SpiceError(f"{path}: header lacks variable or point count") from exc
        if len(names) != nvars:
            raise SpiceError(f"{path}: {len(names)} names for {nvars} variables")
        if len(set(names)) != nvars:
            raise SpiceError(f"{path}: garbled header, a variable name is given twice")
        if nvars < 1 or npoints < 1:
            raise SpiceError(f"{path}: {nvars} variables and {npoints} points, the run wrote no data")
        complex_data = "complex" in header.get("flags", "")
        if kind == "binary":
            dtype = np.complex128 if complex_data else np.float64
            count = nvars * npoints
            size = count * np.dtype(dtype).itemsize
            if pos + size > len(data):
                raise SpiceError(f"{path}: data cut short")
            values = np.frombuffer(data, dtype=dtype, count=count, offset=pos)
            pos += size
            values = values.reshape(npoints, nvars)
        else:
            rows = []
            if not data.endswith(b"\n"):
                raise SpiceError(f"{path}: data cut short")
            text = data[pos:].decode("latin-1").split()
            index = 0
            try:
                for _ in range(npoints):
                    row = []
                    index += 1
                    for _ in range(nvars):
                        token = text[index]
                        index += 1
                        if complex_data:
                            real, imag = token.split(",")
                            row.append(complex(float(real), float(imag)))
                        else:
                            row.append(float(token))
                    rows.append(row)
            except IndexError as exc:
                raise SpiceError(f"{path}: data cut short") from exc
            except ValueError as exc:
                raise SpiceError(f"{path}: bad value in data ({exc})") from exc
            values = np.array(rows)
            pos = len(data)
        plot = {name: values[:, i].copy() for i, name in enumerate(names)}
        if not complex_data:
            plot = {k: np.real(v) for k, v in plot.items()}
        plots.append(plot)
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise SpiceError(f"{path}: no plot")

    # Refuse non-finite values in every trace
    # Every deck saves only the traces that its bench reads, so a NaN anywhere is a failed run.
    plot = plots[-1]
    bad = {name: np.count_nonzero(~np.isfinite(values)) for name, values in plot.items()}
    bad = {name: count for name, count in bad.items() if count}
    if bad:
        raise SpiceError(f"{path}: " + ", ".join(f"trace {name} holds {count} non-finite values"
                                                 for name, count in bad.items()))

    # Check the time axis of a transient
    if "time" in plot:
        time = plot["time"]
        if np.any(np.diff(time) < 0):
            first = int(np.argmax(np.diff(time) < 0))
            raise SpiceError(f"{path}: the time axis decreases after point {first} ({time[first]:g} s)")
    return Waveform(path, plot)


def parse_figures(log_text):
    """Collect 'name = number' lines printed by echo.

    A line whose value is not a number, such as nan from a failed measure, is left out, so the
    caller finds the figure missing.
    """
    figures = {}
    for match in re.finditer(r"^([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as exc:
            raise SpiceError(f"figure {match.group(1)} has a garbled number {match.group(2)!r}") from exc
    return figures
