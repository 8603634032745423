# Non-finite and garbled inputs of every trace reader

import numpy as np
import pytest

from rawhide import clockpath, datapath, modelparams, modelruns
from rawhide.clockpath import ClockPathError
from rawhide.datapath import SamplingError
from rawhide.spice import SpiceError
from test_modelparams import square_clock

VDD = 1.2
SHAPES = ("last point", "last 5 ns", "second half", "whole trace")


def spoiled(time, values, shape):
    """VALUES with NaN over one span of TIME."""
    span = {
        "last point": np.arange(time.size) == time.size - 1,
        "last 5 ns": time > time[-1] - 5e-9,
        "second half": np.arange(time.size) >= time.size // 2,
        "whole trace": np.ones(time.size, dtype=bool),
    }[shape]
    return np.where(span, np.nan, values)


# Wake settling

def wake_driver():
    # Common mode settling from 0.5 V with 50 ns after the enable at 5 ns, on the wake run's 1 ns grid
    time = np.arange(0, 1001) * 1e-9
    wave = 0.6 - 0.1 * np.exp(-np.clip(time - 5e-9, 0, None) / 50e-9)
    return time, wave


def test_wake_settling_of_the_clean_trace():
    time, wave = wake_driver()
    found = modelparams.settle_time(time, wave, 10e-3)
    print(f"wake: settled {found * 1e9:.1f} ns after the enable")
    assert 50e-9 * np.log(10) <= found < 50e-9 * np.log(10) + 1e-9


@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("trace", ["time", "wave"])
def test_wake_settling_refuses_nan(shape, trace):
    time, wave = wake_driver()
    if trace == "time":
        time = spoiled(time, time, shape)
    else:
        wave = spoiled(time, wave, shape)
    with pytest.raises(SamplingError, match=f"{trace} holds .* non-finite"):
        modelparams.settle_time(time, wave, 10e-3)


def wake_clock():
    # Pad clock from 0.25 ns, slicer clock 0.45 ns behind until 12 ns and 0.40 ns after
    time = np.arange(0, 30e-9, 2e-12)
    pad = np.sin(2 * np.pi * 1e9 * (time - 0.25e-9))
    pad_rises = np.arange(1, 29) * 1e-9 + 0.25e-9
    rises = pad_rises + np.where(pad_rises < 12e-9, 0.45e-9, 0.40e-9)
    rises = rises[pad_rises > 7e-9]
    return time, pad, square_clock(time, rises, rises + 0.5e-9, VDD)


def test_clock_wake_settling_of_the_clean_traces():
    time, pad, clock = wake_clock()
    assert modelparams.clock_settle_time(time, pad, clock, VDD, True) == pytest.approx(7.25e-9, abs=5e-12)


@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("trace", ["pad", "clock"])
def test_clock_wake_settling_refuses_nan(shape, trace):
    time, pad, clock = wake_clock()
    traces = {"pad": pad, "clock": clock}
    traces[trace] = spoiled(time, traces[trace], shape)
    with pytest.raises(SamplingError, match=f"{trace} holds .* non-finite"):
        modelparams.clock_settle_time(time, traces["pad"], traces["clock"], VDD, True)


def test_wake_run_reduction_keeps_its_recorded_figure_and_refuses_nan():
    # Driver and receiver traces NaN gave the clock's 5.6 ns as the latest settling before the fix
    time, wave = wake_driver()
    driver = modelparams.settle_time(time, wave, 10e-3)
    wake = {"driver": driver, "receiver": driver / 2, "clock_e_127": 5.6e-9, "clock_o_127": 5.1e-9}
    assert modelruns.settle_worst(wake) == driver
    for shape in SHAPES:
        with pytest.raises(SamplingError):
            modelparams.settle_time(time, spoiled(time, wave, shape), 10e-3)


# Folded delays of the clock path

def folded_case():
    time = np.arange(0, 12e-9, 1e-12)
    pad = np.sin(2 * np.pi * 1e9 * time)
    rises = np.arange(1, 11) * 1e-9 + 2.3e-9
    return time, pad, square_clock(time, rises, rises + 0.5e-9, VDD)


def test_folded_delay_of_the_clean_traces():
    time, pad, clock = folded_case()
    assert modelparams.folded_delay(time, pad, clock, VDD, 3e-9, True) == pytest.approx(0.3e-9, abs=1e-12)


@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("trace", ["time", "pad", "clock"])
def test_folded_delay_refuses_nan(shape, trace):
    time, pad, clock = folded_case()
    traces = {"time": time, "pad": pad, "clock": clock}
    traces[trace] = spoiled(time, traces[trace], shape)
    with pytest.raises(SamplingError, match=f"{trace} holds .* non-finite"):
        modelparams.folded_delay(traces["time"], traces["pad"], traces["clock"], VDD, 3e-9, True)


def test_folded_delay_refuses_traces_of_unequal_length():
    time, pad, clock = folded_case()
    with pytest.raises(SamplingError, match="clock holds 11999 points for 12000 time points"):
        modelparams.folded_delay(time, pad, clock[:-1], VDD, 3e-9, True)


@pytest.mark.parametrize("which", ["pad edges", "output edges", "estimates"])
def test_folded_delays_of_edge_lists_refuse_nan(which):
    pad = np.arange(20) * 1e-9
    out = pad + 0.3e-9
    estimates = np.array([0.3e-9, 0.3e-9])
    clean = datapath.folded_delays(pad, out, 2e-9, 8e-9, estimates, settle=0.0)
    assert clean == pytest.approx([0.3e-9, 0.3e-9], abs=1e-15)
    lists = {"pad edges": pad.copy(), "output edges": out.copy(), "estimates": estimates.copy()}
    lists[which][-1] = np.nan
    with pytest.raises(SamplingError, match=f"the {which} hold a value that is not finite"):
        datapath.folded_delays(lists["pad edges"], lists["output edges"], 2e-9, 8e-9, lists["estimates"], settle=0.0)


@pytest.mark.parametrize("shape", SHAPES)
def test_clock_bench_crossings_refuse_nan(shape):
    time, pad, _ = folded_case()
    assert clockpath.crossings(time, pad, 0.0, True) == pytest.approx(np.arange(1, 12) * 1e-9, abs=1e-15)
    with pytest.raises(ClockPathError, match="values of the waveform .* are not finite"):
        clockpath.crossings(time, spoiled(time, pad, shape), 0.0, True)
    with pytest.raises(ClockPathError, match="of its time axis are not finite"):
        clockpath.crossings(spoiled(time, time, shape), pad, 0.0, True)


# Demultiplexer's word clock

def demux_case(after_fall=0.443e-9):
    # clke rises every ns from 2 ns with a 480 ps high phase, and rck250 rises AFTER_FALL after
    # every fourth falling edge
    time = np.arange(0, 22e-9, 1e-12)
    rises = 2e-9 + np.arange(19) * 1e-9
    clke = square_clock(time, rises, rises + 0.48e-9, VDD)
    outputs = rises[3::4] + 0.48e-9 + after_fall
    return time, clke, square_clock(time, outputs, outputs + 2e-9, VDD)


def test_rck250_delay_of_the_clean_traces():
    time, clke, rck250 = demux_case()
    assert modelparams.rck250_delay(time, clke, rck250, VDD, 5e-9) == pytest.approx(923e-12, abs=1e-13)


def test_rck250_delay_past_one_period_keeps_the_rising_edge_of_its_falling_edge():
    # rck250 comes 0.7 ns after its falling edge, after the next rising edge of clke
    time, clke, rck250 = demux_case(after_fall=0.7e-9)
    delay = modelparams.rck250_delay(time, clke, rck250, VDD, 5e-9)
    print(f"rck250 delay past one period: {delay * 1e12:.2f} ps")
    assert delay == pytest.approx(1180e-12, abs=1e-13)


@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("trace", ["clke", "rck250"])
def test_rck250_delay_refuses_nan(shape, trace):
    time, clke, rck250 = demux_case()
    traces = {"clke": clke, "rck250": rck250}
    traces[trace] = spoiled(time, traces[trace], shape)
    with pytest.raises(SamplingError, match=f"{trace} holds .* non-finite"):
        modelparams.rck250_delay(time, traces["clke"], traces["rck250"], VDD, 5e-9)


# Slicer, noise and step runs

def test_integration_time_refuses_nan():
    time = np.arange(0, 4e-9, 1e-12)
    clock = square_clock(time, [2e-9], [3e-9], VDD)
    drain = np.where(time > 2.03e-9, np.clip(1.2 - (time - 2.03e-9) * 12e9, 0, None), 1.2)
    window = modelparams.integration_time(time, clock, drain, drain, VDD)
    assert window == pytest.approx(30e-12 + 0.35 / 12e9, abs=0.2e-12)
    for shape in SHAPES:
        with pytest.raises(SamplingError, match="drain_p holds .* non-finite"):
            modelparams.integration_time(time, clock, drain, spoiled(time, drain, shape), VDD)


@pytest.mark.parametrize("shape", SHAPES)
def test_crossing_slew_refuses_nan(shape):
    time = np.arange(0, 10e-9, 1e-12)
    wave = 0.3 * np.sin(2 * np.pi * 1e9 * time + 0.1)
    assert modelparams.crossing_slew(time, wave, 0.0) == pytest.approx(0.3 * 2 * np.pi * 1e9, rel=1e-3)
    with pytest.raises(SamplingError, match="wave holds .* non-finite"):
        modelparams.crossing_slew(time, spoiled(time, wave, shape), 0.0)


@pytest.mark.parametrize("shape", SHAPES)
def test_step_responses_refuse_nan(shape):
    time = np.arange(0, 22e-9, 1e-12)
    spacing = 16 * modelparams.UI

    def edge(at):
        return 0.5 * (1 + np.tanh((time - at) / 30e-12))
    diff = -0.1 + 0.2 * edge(5e-9) - 0.2 * edge(5e-9 + spacing)
    modelparams.step_responses(time, diff, 5e-9, 5e-9 + spacing, spacing)
    with pytest.raises(SamplingError, match="diff holds .* non-finite"):
        modelparams.step_responses(time, spoiled(time, diff, shape), 5e-9, 5e-9 + spacing, spacing)


def test_flip_point_refuses_a_nan_offset():
    offsets = np.arange(-10, 30, 2) * 1e-12
    seen = offsets > 13e-12
    offsets[3] = np.nan
    with pytest.raises(SamplingError, match="e rise: the scan's offsets are not one finite value"):
        modelparams.flip_point(offsets, seen, "e rise")
    with pytest.raises(SamplingError, match="not one finite value for each step"):
        modelparams.flip_point(np.arange(4) * 1e-12, np.array([0, 1, 1], bool), "e rise")


@pytest.mark.parametrize("text, message", [
    ("1e7 1e-9\n1e8 nan\n1e9 1e-9\n", "1 non-finite"),
    ("1e7 1e-9\n1e8 1e-9\nnan 1e-9\n", "1 non-finite"),
    ("1e7 inf\n1e8 inf\n1e9 inf\n", "3 non-finite"),
    ("1e7 1e-9\n1e8 volts\n", "garbled noise spectrum"),
    ("1e7\n1e8\n", "holds no columns"),
])
def test_noise_spectrum_reader_refuses_a_bad_file(tmp_path, text, message):
    path = tmp_path / "slicer_noise.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        modelparams.read_spectrum(path)


def test_noise_window_refuses_a_frequency_axis_with_nan():
    frequency = np.array([1e7, np.nan, 1e9, 1e10])
    with pytest.raises(SpiceError, match="out of order or not finite"):
        modelparams.window_noise(frequency, np.full(4, 1e-9), 30e-12)
