"""Loop gain figures"""

import numpy as np
import pytest

from conftest import load_bench
from rawhide import loopgain
from rawhide.loopgain import (LoopGainError, gain_margin, impedance_ratio, loaded_loop, loop_figures,
                              phase_margin)
from rawhide.spice import SpiceError

# Coarse sweep, so that a figure read at the nearest point instead of interpolated misses
FREQ = np.logspace(5, 10.3, int(5.3 * 20) + 1)


def three_poles(gain, pole, freq=FREQ):
    return gain / (1 + 1j * freq / pole) ** 3


def three_pole_answers(gain, pole):
    """Unity frequency, phase margin, phase crossover and gain margin of three equal poles."""
    ratio = np.sqrt(gain ** (2 / 3) - 1)
    return (pole * ratio, 180 - 3 * np.degrees(np.arctan(ratio)),
            pole * np.sqrt(3), 20 * np.log10(8 / gain))


def shaped(gain_points, phase_points, freq=FREQ):
    """Loop with gain in dB and phase in degrees piecewise linear in log f between (f, value) points."""
    logf = np.log10(freq)
    gain = np.interp(logf, np.log10([f for f, _ in gain_points]), [g for _, g in gain_points])
    phase = np.interp(logf, np.log10([f for f, _ in phase_points]), [p for _, p in phase_points])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


# Known answers

@pytest.mark.parametrize("gain, pole", [(4.0, 100e6), (2.5, 300e6), (30.0, 20e6)])
def test_three_poles_known_answer(gain, pole):
    unity, margin, crossover, gm = three_pole_answers(gain, pole)
    pm, pm_at = phase_margin(FREQ, three_poles(gain, pole))
    assert pm == pytest.approx(margin, abs=0.3)
    assert pm_at == pytest.approx(unity, rel=0.01)
    gm_db, gm_at = gain_margin(FREQ, three_poles(gain, pole))
    assert gm_db == pytest.approx(gm, abs=0.05)
    assert gm_at == pytest.approx(crossover, rel=0.003)


def test_unstable_loop_has_negative_margins():
    unity, margin, crossover, gm = three_pole_answers(12.0, 50e6)
    assert margin < 0 and gm < 0
    pm, _ = phase_margin(FREQ, three_poles(12.0, 50e6))
    gm_db, _ = gain_margin(FREQ, three_poles(12.0, 50e6))
    assert pm == pytest.approx(margin, abs=0.3)
    assert gm_db == pytest.approx(gm, abs=0.05)


def pole_and_delay(freq):
    """Pole at 5 MHz, second pole at 1 GHz and 50 ps of delay, 40 dB at low frequency."""
    return 100 / ((1 + 1j * freq / 5e6) * (1 + 1j * freq / 1e9)) * np.exp(-2j * np.pi * freq * 50e-12)


def test_pole_and_delay_against_a_fine_sweep():
    fine = np.logspace(5, 10.3, 100001)
    pm_exact, unity_exact = phase_margin(fine, pole_and_delay(fine))
    gm_exact, crossover_exact = gain_margin(fine, pole_and_delay(fine))
    assert 30 < pm_exact < 80 and 3 < gm_exact < 20
    pm, unity = phase_margin(FREQ, pole_and_delay(FREQ))
    gm, crossover = gain_margin(FREQ, pole_and_delay(FREQ))
    assert pm == pytest.approx(pm_exact, abs=0.3)
    assert unity == pytest.approx(unity_exact, rel=0.01)
    assert gm == pytest.approx(gm_exact, abs=0.05)
    assert crossover == pytest.approx(crossover_exact, rel=0.003)


def test_injection_amplitude_and_sign_convention():
    loop = three_poles(4.0, 100e6)
    forward = 2.5j * np.ones_like(loop)
    figures = loop_figures(FREQ, loopgain.loop_gain(forward, -loop * forward))
    unity, margin, crossover, gm = three_pole_answers(4.0, 100e6)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["phase_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.003)
    assert figures["gain_margin_db"] == pytest.approx(gm, abs=0.05)
    at = 1e9
    assert figures["gain_at_db"] == pytest.approx(20 * np.log10(np.abs(three_poles(4.0, 100e6, at))), abs=0.05)
    assert figures["lag_at_deg"] == pytest.approx(3 * np.degrees(np.arctan(10)), abs=0.3)


def test_peak_gain():
    loop = shaped([(1e5, 20), (10 ** 5.05, 19), (1e7, 20), (3e7, 26), (1e8, 10), (1e10, -40)],
                  [(1e5, 0), (1e8, -100), (1e10, -300)])
    figures = loop_figures(FREQ, loop)
    assert figures["peak_gain_db"] == pytest.approx(26, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(20, abs=1e-9)


# Worst of several crossings, in both orders

# Kinks of the shaped loops lie on points of FREQ, every 0.05 decade
@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_phase_margin_takes_the_worst_unity_crossing(first, second):
    # 0 dB falling at 100 MHz, rising at 1 GHz, falling again at 3.2 GHz
    gain = [(1e5, 20), (1e8, 0), (10 ** 8.5, -6), (1e9, 0), (10 ** 9.3, 3), (10 ** 9.5, 0), (2e10, -40)]
    phase = [(1e5, 0), (1e8, first), (1e9, -130), (10 ** 9.5, second), (2e10, second - 10)]
    pm, at = phase_margin(FREQ, shaped(gain, phase))
    assert pm == pytest.approx(180 + min(first, second), abs=0.3)
    assert at == pytest.approx(1e8 if first < second else 10 ** 9.5, rel=0.02)


@pytest.mark.parametrize("first, second", [(-6, -15), (-15, -6)])
def test_gain_margin_takes_the_worst_phase_crossover(first, second):
    # -180 degrees falling at 1 GHz, rising at 2 GHz and falling again at 4 GHz
    phase = [(1e5, 0), (1e9, -180), (10 ** 9.15, -200), (10 ** 9.3, -180), (10 ** 9.45, -160),
             (10 ** 9.6, -180), (2e10, -250)]
    gain = [(1e5, 20), (2e8, 0), (1e9, first), (10 ** 9.3, -10), (10 ** 9.6, second), (2e10, -60)]
    gm, at = gain_margin(FREQ, shaped(gain, phase))
    assert gm == pytest.approx(-max(first, second), abs=0.05)
    assert at == pytest.approx(1e9 if first > second else 10 ** 9.6, rel=0.02)


def test_phase_margin_wraps_after_a_full_turn():
    # Unity crossing with 530 degrees of lag lies 10 degrees from -180 modulo a turn
    gain = [(1e5, 20), (1e9, 0), (2e10, -40)]
    phase = [(1e5, 0), (1e9, -530), (2e10, -900)]
    pm, _ = phase_margin(np.logspace(5, 10.3, 2001), shaped(gain, phase, np.logspace(5, 10.3, 2001)))
    assert pm == pytest.approx(10, abs=0.3)


# Loaded break

def test_loaded_loop_divides_by_one_plus_the_impedance_ratio():
    loop = three_poles(4.0, 100e6)
    load = 1e3 / (1 + 1j * FREQ / 1e8)
    source = 0.5 * load
    forward = np.full_like(loop, 1.0)
    corrected = loaded_loop(forward, -loop * forward, source, load)
    assert np.allclose(corrected, loop / 1.5, rtol=1e-12)
    assert np.allclose(loaded_loop(forward, -loop * forward, 0 * load, load), loop, rtol=1e-12)


@pytest.mark.parametrize("worst", [3, 17])
def test_impedance_ratio_takes_the_largest(worst):
    load = np.full(20, 100.0 + 0j)
    source = np.full(20, 2.0 + 0j)
    source[worst] = 7.0j
    assert impedance_ratio(source, load) == pytest.approx(0.07, rel=1e-12)
    assert impedance_ratio(source[::-1], load) == pytest.approx(0.07, rel=1e-12)


@pytest.mark.parametrize("at", [FREQ[0], FREQ[-1]])
def test_figure_at_either_end_of_the_sweep(at):
    figures = loop_figures(FREQ, three_poles(4.0, 100e6), at=at)
    assert figures["gain_at_db"] == pytest.approx(20 * np.log10(np.abs(three_poles(4.0, 100e6, at))), abs=1e-9)


def test_check_sweep_takes_two_points():
    freq, (trace,) = loopgain.check_sweep([1e6, 2e6], [1, 2])
    assert freq.tolist() == [1e6, 2e6] and trace.tolist() == [1, 2]


# Inputs that must fail

@pytest.mark.parametrize("case", ["one_point", "short_trace", "two_d", "zero_frequency"])
def test_check_sweep_refuses(case):
    freq = np.array([1e6, 2e6, 3e6])
    trace = np.ones(3)
    if case == "one_point":
        freq, trace = freq[:1], trace[:1]
    elif case == "short_trace":
        trace = trace[:2]
    elif case == "two_d":
        freq, trace = np.vstack([freq, freq]), np.ones((2, 3))
    elif case == "zero_frequency":
        freq[0] = 0
    with pytest.raises(LoopGainError):
        loopgain.check_sweep(freq, trace)


def test_zero_injection_fails():
    forward = np.ones(FREQ.shape)
    forward[5] = 0
    with pytest.raises(LoopGainError, match="no injected signal"):
        loopgain.loop_gain(forward, -three_poles(4.0, 100e6))


def test_zero_loop_gain_fails():
    loop = three_poles(4.0, 100e6)
    loop[10] = 0
    with pytest.raises(LoopGainError, match="zero"):
        phase_margin(FREQ, loop)


@pytest.mark.parametrize("start", [95, -95])
def test_loop_starting_past_90_degrees_fails(start):
    # The phase comes back near zero one point later, so only the first point can show it
    loop = shaped([(1e5, 20), (2e10, -40)], [(1e5, start), (10 ** 5.05, np.sign(start) * 10), (2e10, -300)])
    with pytest.raises(LoopGainError, match="not negative feedback"):
        phase_margin(FREQ, loop)

def test_positive_feedback_fails():
    with pytest.raises(LoopGainError, match="not negative feedback"):
        phase_margin(FREQ, -three_poles(4.0, 100e6))


def test_no_unity_crossing_fails():
    with pytest.raises(LoopGainError, match="0 dB"):
        phase_margin(FREQ, three_poles(0.8, 100e6))
    with pytest.raises(LoopGainError):
        loop_figures(FREQ, three_poles(0.8, 100e6))


def test_no_phase_crossover_fails():
    loop = 10 / (1 + 1j * FREQ / 10e6)
    with pytest.raises(LoopGainError, match="-180"):
        gain_margin(FREQ, loop)
    with pytest.raises(LoopGainError):
        loop_figures(FREQ, loop)


def test_coarse_sweep_fails():
    freq = np.logspace(5, 10.3, 12)
    loop = three_poles(4.0, 100e6, freq) * np.exp(-2j * np.pi * freq * 100e-12)
    with pytest.raises(LoopGainError, match="between sweep points"):
        phase_margin(freq, loop)


@pytest.mark.parametrize("case", ["short", "nan", "inf_freq", "falling", "repeated", "negative",
                                  "zero_forward", "outside", "two_d"])
def test_garbled_input_fails(case):
    freq = FREQ.copy()
    loop = three_poles(4.0, 100e6)
    forward = np.ones_like(loop)
    returned = -loop
    at = 1e9
    if case == "short":
        returned = returned[:-1]
    elif case == "nan":
        returned[40] = np.nan
    elif case == "inf_freq":
        freq[-1] = np.inf
    elif case == "falling":
        freq = freq[::-1]
    elif case == "repeated":
        freq[30] = freq[29]
    elif case == "negative":
        freq[0] = -freq[0]
    elif case == "zero_forward":
        forward[5] = 0
    elif case == "outside":
        at = 1e11
    elif case == "two_d":
        freq = np.vstack([freq, freq])
    with pytest.raises(LoopGainError):
        loop_figures(freq, loopgain.loop_gain(forward, returned), at=at)


@pytest.mark.parametrize("case", ["shape", "nan_source", "nan_load", "zero_load"])
def test_garbled_impedances_fail(case):
    load = np.full(FREQ.shape, 100.0 + 0j)
    source = np.full(FREQ.shape, 2.0 + 0j)
    if case == "shape":
        source = source[:-1]
    elif case == "nan_source":
        source[7] = np.nan
    elif case == "nan_load":
        load[7] = np.nan
    elif case == "zero_load":
        load[7] = 0
    with pytest.raises(LoopGainError):
        impedance_ratio(source, load)
    with pytest.raises(LoopGainError):
        loaded_loop(np.ones(FREQ.shape), -np.ones(FREQ.shape), source, load)


def test_loaded_loop_refuses_short_traces():
    load = np.full(FREQ.shape, 100.0 + 0j)
    with pytest.raises(LoopGainError):
        loaded_loop(np.ones(FREQ.size - 1), -np.ones(FREQ.size - 1), load / 10, load)


# Bench script on raw files of a known loop

def write_raw(path, names, columns):
    rows = np.column_stack(columns).astype(np.complex128)
    kinds = ["frequency"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    lines = ["Title: driver_loop test", "Date: Thu Jan  1 00:00:00  1970", "Plotname: AC Analysis",
             "Flags: complex", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("latin-1") + rows.tobytes())


def bench_files(tmp_path, ratio=0.25, tap_freq=None):
    freq = np.logspace(5, np.log10(20e9), int(40 * 5.3) + 1)
    loop = three_poles(4.0, 100e6, freq)
    load = 2e3 / (1 + 1j * freq / 50e6)
    sense = np.full(freq.shape, 1.0 + 0j)
    write_raw(tmp_path / "loop.raw", ["frequency", "v(sense)", "v(tap)", "i(vinject)"],
              [freq, sense, -loop * (1 + ratio), -sense / load])
    write_raw(tmp_path / "tap.raw", ["frequency", "v(tap)"],
              [freq if tap_freq is None else tap_freq, ratio * load])
    return freq


def test_bench_reads_the_loaded_loop(tmp_path):
    bench_files(tmp_path)
    print("reading a known loop from raw files")
    figures = load_bench("driver_loop").loop_readings(tmp_path)
    unity, margin, crossover, gm = three_pole_answers(4.0, 100e6)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["gain_margin_db"] == pytest.approx(gm, abs=0.02)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert figures["phase_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.003)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["break_ratio_pct"] == pytest.approx(25, rel=1e-3)
    assert figures["lag_1g_deg"] == pytest.approx(3 * np.degrees(np.arctan(10)), abs=0.2)


@pytest.mark.parametrize("case", ["no_tap", "no_loop", "other_sweep", "nan"])
def test_bench_refuses_bad_files(tmp_path, case):
    freq = bench_files(tmp_path)
    if case == "no_tap":
        (tmp_path / "tap.raw").unlink()
    elif case == "no_loop":
        (tmp_path / "loop.raw").unlink()
    elif case == "other_sweep":
        bench_files(tmp_path, tap_freq=freq * 1.01)
    elif case == "nan":
        write_raw(tmp_path / "tap.raw", ["frequency", "v(tap)"], [freq, np.full(freq.shape, np.nan)])
    print(f"reading raw files with {case}")
    with pytest.raises((SpiceError, LoopGainError)):
        load_bench("driver_loop").loop_readings(tmp_path)
