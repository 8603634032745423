"""Pad waveform of the lane model"""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from rawhide import measure, stimulus

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "lane_params.sv", ROOT / "model" / "pad_wave_tb.sv"]
UI = stimulus.UI
UI_POINTS = 500
STEP_PS = 1.0


class PadWaveError(RuntimeError):
    pass


def log(message):
    print(message, flush=True)


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise PadWaveError(f"{name} is not on PATH, Icarus Verilog 13 is needed")
    return path


def _run(command, workdir, what):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(workdir) / f"{what}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        lines = [line for line in output.splitlines() if line.strip()]
        raise PadWaveError(f"{what} failed (exit {result.returncode}): " + " | ".join(lines[-4:]))
    return output


def pad_waveform(bits, params, workdir):
    """RX pad waveform of the model for BITS, as time (s) and differential voltage (V).

    Bit k crosses 0 V at k UI and the line holds a long 0 before bit 0. Noise, jitter and offset
    are left out. The grid is the steps' own 1 ps grid, from the start of bit 0's step.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    params = Path(params)
    if not params.is_file():
        raise PadWaveError(f"missing params file {params}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # Compile and run the testbench
    bits_file = workdir / "pad_bits.txt"
    wave_file = workdir / "pad_wave.txt"
    binary = workdir / "pad_wave.vvp"
    bits_file.write_text("".join(str(int(bit)) for bit in bits) + "\n")
    wave_file.unlink(missing_ok=True)
    log(f"padwave: {bits.size} bits, params {params}")
    _run([_tool("iverilog"), "-g2012", "-o", str(binary), *map(str, SOURCES)], workdir, "compile")
    _run([_tool("vvp"), "-n", str(binary), f"+params={params.resolve()}", f"+bits={bits_file.resolve()}",
          f"+out={wave_file.resolve()}"], workdir, "run")
    return read_waveform(wave_file, bits.size)


def read_waveform(path, bit_count):
    """Read the testbench's waveform file, checking its header against the points it holds."""
    path = Path(path)
    if not path.is_file():
        raise PadWaveError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# first_ps "):
        raise PadWaveError(f"{path}: no header line")
    fields = lines[0][2:].split()
    try:
        header = {fields[k]: float(fields[k + 1]) for k in range(0, len(fields), 2)}
        first = header["first_ps"]
        step = header["step_ps"]
        points = int(header["points"])
        bits = int(header.get("bits", -1))
    except (IndexError, KeyError, ValueError, OverflowError) as exc:
        raise PadWaveError(f"{path}: garbled header {lines[0]!r}") from exc
    if len(header) != len(fields) // 2 or not np.isfinite(first) or points != header["points"]:
        raise PadWaveError(f"{path}: garbled header {lines[0]!r}")
    if step != STEP_PS:
        raise PadWaveError(f"{path}: header gives a step of {step:g} ps, {STEP_PS:g} ps expected")
    if points != bit_count * UI_POINTS or bits != bit_count:
        raise PadWaveError(f"{path}: header gives {points} points, {bit_count * UI_POINTS} expected")
    try:
        values = np.array([float(line) for line in lines[1:]])
    except ValueError as exc:
        raise PadWaveError(f"{path}: garbled value ({exc})") from exc
    if values.size != points:
        raise PadWaveError(f"{path}: {values.size} values, the header says {points}")
    if not np.all(np.isfinite(values)):
        raise PadWaveError(f"{path}: a value is not finite")
    time = (first + np.arange(points)) * 1e-12
    return time, values * 1e-3


def model_eye(params, workdir, sequence=None):
    """Eye of the model's pad waveform over the PRBS7 of the lane sequence, as measure.eye gives it."""
    sequence = stimulus.lane_sequence() if sequence is None else sequence
    time, volts = pad_waveform(sequence.bits, params, workdir)
    return sequence_eye(time, volts, sequence)


def sequence_eye(time, volts, sequence):
    """Eye of a pad waveform of the model over the PRBS7 of SEQUENCE."""
    prbs = sequence.bits[sequence.prbs_start:sequence.prbs_start + sequence.prbs_length]
    eye = measure.eye(time, volts, prbs, sequence.prbs_start * UI, UI)
    log(f"padwave: eye {eye['width_s'] / UI:.4f} UI wide, {eye['height_v'] * 1e3:.1f} mV high")
    return eye
