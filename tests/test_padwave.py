# Model pad waveform: file reading, tool runs and the eye over the lane sequence

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import padwave, stimulus  # noqa: E402

UI = stimulus.UI
HEADER = "# first_ps -100 step_ps 1 points 1000 bits 2\n"


def write(tmp_path, text):
    path = tmp_path / "pad_wave.txt"
    path.write_text(text)
    return path


# Waveform file

def test_read_waveform_known_answer(tmp_path):
    print("waveform: 1000 points from -100 ps, a ramp of 0.1 mV a point")
    values = 0.1 * np.arange(1000)
    path = write(tmp_path, HEADER + "".join(f"{value:.1f}\n" for value in values))
    time, volts = padwave.read_waveform(path, 2)
    assert time[0] == pytest.approx(-100e-12, abs=1e-18)
    assert time[-1] == pytest.approx(899e-12, abs=1e-18)
    assert volts[250] == pytest.approx(25e-3, abs=1e-12)
    assert volts.size == 1000


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("first_ps -100 points 1000 bits 2\n" + "1.0\n" * 1000, "no header"),
    ("# first_ps -100 step_ps 1 points many bits 2\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps -100 step_ps 1 points\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps -100 step_ps 1 points 1000 bits 3\n" + "1.0\n" * 1000, "header gives 1000 points, 1000 expected"),
    ("# first_ps -100 step_ps 1 points 1000\n" + "1.0\n" * 1000, "header gives"),
    ("# first_ps -100 step_ps 1 points 1500 bits 2\n" + "1.0\n" * 1500, "header gives 1500 points, 1000 expected"),
    ("# first_ps nan step_ps 1 points 1000 bits 2\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps inf step_ps 1 points 1000 bits 2\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps -100 points 1000 bits 2\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps -100 step_ps 1 points 1000 bits 2 first_ps -99\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps -100 step_ps 1 points 1000.5 bits 2\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps -100 step_ps 1 points inf bits 2\n" + "1.0\n" * 1000, "garbled header"),
    ("# first_ps -100 step_ps nan points 1000 bits 2\n" + "1.0\n" * 1000, "step of nan ps"),
    ("# first_ps -100 step_ps 2 points 1000 bits 2\n" + "1.0\n" * 1000, "step of 2 ps, 1 ps expected"),
    ("# first_ps -100 step_ps 0.5 points 1000 bits 2\n" + "1.0\n" * 1000, "step of 0.5 ps"),
    (HEADER + "1.0\n" * 999 + "nan\n", "not finite"),
    (HEADER + "1.0\n" * 995 + "nan\n" * 5, "not finite"),
    (HEADER + "1.0\n" * 500 + "nan\n" * 500, "not finite"),
    (HEADER + "nan\n" * 1000, "not finite"),
    (HEADER + "1.0\n" * 999 + "-inf\n", "not finite"),
    (HEADER + "1.0\n" * 1001, "1001 values"),
])
def test_read_waveform_refuses_a_bad_file(tmp_path, text, message):
    with pytest.raises(padwave.PadWaveError, match=message):
        padwave.read_waveform(write(tmp_path, text), 2)


def test_read_waveform_needs_the_bit_count_in_its_header(tmp_path):
    with pytest.raises(padwave.PadWaveError, match="header gives 500 points"):
        padwave.read_waveform(write(tmp_path, "# first_ps -100 step_ps 1 points 500\n" + "1.0\n" * 500), 1)
    time, _ = padwave.read_waveform(write(tmp_path, "# first_ps -100 step_ps 1 points 500 bits 1\n" + "1.0\n" * 500), 1)
    assert time.size == 500


def test_read_waveform_refuses_a_garbled_value(tmp_path):
    with pytest.raises(padwave.PadWaveError, match="garbled value"):
        padwave.read_waveform(write(tmp_path, HEADER + "1.0\n" * 500 + "1.0 mV\n" + "1.0\n" * 499), 2)


@pytest.mark.parametrize("bits", [[1], [0], [0, 1, 1]])
def test_pad_waveform_takes_good_bits_to_the_params_check(tmp_path, bits):
    with pytest.raises(padwave.PadWaveError, match="missing params file"):
        padwave.pad_waveform(np.array(bits), tmp_path / "absent.txt", tmp_path)


def test_read_waveform_missing_file(tmp_path):
    with pytest.raises(padwave.PadWaveError, match="missing waveform file"):
        padwave.read_waveform(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("bits", [[[0, 1], [1, 0]], [], [0, 2, 1]])
def test_pad_waveform_refuses_bad_bits(tmp_path, bits):
    with pytest.raises(ValueError, match="non-empty sequence of 0 and 1"):
        padwave.pad_waveform(np.array(bits), tmp_path / "absent.txt", tmp_path)


# Tool runs

PYTHON = sys.executable


@pytest.mark.parametrize("script, message", [
    ("print('FATAL: no params')", r"run failed \(exit 0\): FATAL: no params"),
    ("import sys; sys.stderr.write('FATAL: bad bits\\n')", "FATAL: bad bits"),
    ("import sys; print('stopped'); sys.exit(3)", r"run failed \(exit 3\): stopped"),
])
def test_run_fails_on_exit_or_fatal(tmp_path, script, message):
    with pytest.raises(padwave.PadWaveError, match=message):
        padwave._run([PYTHON, "-c", script], tmp_path, "run")
    assert (tmp_path / "run.log").is_file()


def test_run_reports_the_last_four_lines(tmp_path):
    script = "import sys; print('\\n'.join(f'line {k}' for k in range(1, 7))); sys.exit(1)"
    with pytest.raises(padwave.PadWaveError) as caught:
        padwave._run([PYTHON, "-c", script], tmp_path, "compile")
    assert str(caught.value).endswith("line 3 | line 4 | line 5 | line 6")
    assert "line 2" not in str(caught.value)
    assert padwave._run([PYTHON, "-c", "print('done')"], tmp_path, "quiet") == "done\n"


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(padwave.PadWaveError, match="iverilog is not on PATH"):
        padwave._tool("iverilog")


# Eye over the lane sequence

def test_model_eye_takes_every_prbs_bit(monkeypatch, tmp_path):
    print("eye: an ideal 150 mV waveform with PRBS bit 120 a one at 40 mV")
    sequence = stimulus.lane_sequence()
    prbs_one = sequence.prbs_start + next(k for k in range(120, 127)
                                          if sequence.bits[sequence.prbs_start + k] == 1)

    def pad_waveform(bits, params, workdir):
        levels = np.where(bits == 1, 0.15, -0.15)
        levels[prbs_one] = 0.04
        time = (np.arange(bits.size * 500) - 100) * 1e-12
        knot_times = [time[0]]
        knot_values = [levels[0]]
        for k in range(1, bits.size):
            knot_times += [k * UI - 10e-12, k * UI + 10e-12]
            knot_values += [levels[k - 1], levels[k]]
        knot_times.append(time[-1])
        knot_values.append(levels[-1])
        return time, np.interp(time, knot_times, knot_values)

    monkeypatch.setattr(padwave, "pad_waveform", pad_waveform)
    eye = padwave.model_eye(tmp_path / "params.txt", tmp_path, sequence)
    assert eye["one_v"] == pytest.approx(0.04, abs=1e-6)
    assert eye["height_v"] == pytest.approx(0.19, abs=1e-6)

    # The lane sequence when none is given
    assert padwave.model_eye(tmp_path / "params.txt", tmp_path)["height_v"] == pytest.approx(0.19, abs=1e-6)


def test_pad_waveform_makes_its_own_nested_folder(tmp_path):
    params = Path(__file__).resolve().parent / "cases" / "lane_params_synthetic.txt"
    time, volts = padwave.pad_waveform(np.array([0, 1, 1, 0]), params, tmp_path / "one" / "two")
    assert time.size == volts.size == 4 * padwave.UI_POINTS
    assert (tmp_path / "one" / "two" / "pad_wave.txt").is_file()
