"""Channel measurement tests"""

import numpy as np
import pytest

from rawhide.channel import (ChannelError, crossing_time, differential_s21, insertion_loss_db,
                             pulse_error_pct, response_from_spectrum, rise_time,
                             trapezoid_spectrum)

TAU = 50e-12
DELAY = 200e-12
RISE = 30e-12
WIDTH = 500e-12


def rc_transfer(freq):
    return 1.0 / (1.0 + 2j * np.pi * freq * TAU)


def ramp(t, start):
    return np.clip(t - start, 0.0, None)


def rc_ramp(t, start):
    x = np.clip(t - start, 0.0, None)
    return x - TAU * (1.0 - np.exp(-x / TAU))


def trapezoid(t, shape):
    # Build the pulse from four ramps of slope 1/RISE
    flat = WIDTH - RISE
    starts = (DELAY, DELAY + RISE, DELAY + RISE + flat, DELAY + 2 * RISE + flat)
    signs = (1, -1, -1, 1)
    return sum(sign * shape(t, start) for sign, start in zip(signs, starts)) / RISE


def grid(step=100e6, top=500e9):
    return np.arange(0.0, top + step / 2, step)


def test_differential_s21_of_a_matched_thru_is_one():
    print("matched thru gives S21dd of 1")
    assert differential_s21(np.array([0.5 + 0j]), np.array([1.0 + 0j]))[0] == pytest.approx(1.0)


def test_loss_of_a_half_voltage_attenuator():
    print("attenuator of 0.5 loses 6.02 dB, a positive figure")
    freq = np.linspace(1e6, 10e9, 101)
    assert insertion_loss_db(freq, np.full(freq.size, 0.5), 1e9) == pytest.approx(6.0206, abs=1e-3)


def test_loss_of_rc_low_pass_at_its_corner():
    print("RC low-pass loses 3.01 dB at its corner frequency")
    freq = np.linspace(1e6, 10e9, 10000)
    corner = 1.0 / (2 * np.pi * TAU)
    assert insertion_loss_db(freq, rc_transfer(freq), corner) == pytest.approx(3.0103, abs=0.01)


def test_rc_pulse_from_ifft_matches_closed_form():
    print("IFFT of an RC low-pass times a trapezoid matches the ramp sum")
    freq = grid()
    spectrum = trapezoid_spectrum(freq, 1.0, DELAY, RISE, WIDTH)
    time, waveform = response_from_spectrum(freq, rc_transfer(freq), spectrum)
    window = time < 2e-9
    expected = trapezoid(time[window], rc_ramp)
    assert np.max(np.abs(waveform[window] - expected)) < 2e-3 * np.max(expected)


def test_attenuator_pulse_is_half_the_trapezoid():
    print("IFFT of an attenuator of 0.5 gives half the pulse, at its own time")
    freq = grid()
    spectrum = trapezoid_spectrum(freq, 1.0, DELAY, RISE, WIDTH)
    time, waveform = response_from_spectrum(freq, np.full(freq.size, 0.5 + 0j), spectrum)
    window = time < 2e-9
    expected = 0.5 * trapezoid(time[window], ramp)
    assert np.max(np.abs(waveform[window] - expected)) < 5e-3


def test_pulse_error_is_percent_of_transient_peak():
    print("scaled copy differs by 2 % of the peak")
    time = np.linspace(0, 2e-9, 2001)
    transient = trapezoid(time, rc_ramp)
    ifft_time = np.linspace(0, 4e-9, 801)
    ifft = 1.02 * trapezoid(ifft_time, rc_ramp)
    assert pulse_error_pct(time, transient, ifft_time, ifft) == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("where", [0.3e-9, 1.5e-9])
def test_pulse_error_finds_a_bump_early_or_late(where):
    print(f"bump of 0.1 at {where * 1e9:.1f} ns gives 10 %")
    time = np.linspace(0, 2e-9, 2001)
    transient = trapezoid(time, rc_ramp)
    ifft_time = np.linspace(0, 2e-9, 401)
    ifft = trapezoid(ifft_time, rc_ramp) + 0.1 * (np.abs(ifft_time - where) < 1e-12)
    assert pulse_error_pct(time, transient, ifft_time, ifft) == pytest.approx(10.0, abs=0.1)


def test_rise_time_of_rc_step_both_polarities():
    print("RC step rises in 2.197 tau, up and down")
    time = np.linspace(0, 1e-9, 20001)
    step = 1.0 - np.exp(-time / TAU)
    assert rise_time(time, step) == pytest.approx(np.log(9) * TAU, rel=1e-3)
    assert rise_time(time, 0.3 - step) == pytest.approx(np.log(9) * TAU, rel=1e-3)
    assert crossing_time(time, step, 0.5) == pytest.approx(np.log(2) * TAU, rel=1e-3)


def test_empty_frequency_array_raises():
    print("empty frequency array is refused")
    with pytest.raises(ChannelError, match="empty"):
        insertion_loss_db([], [], 1e9)


def test_mismatched_arrays_raise():
    print("mismatched frequency and S21 arrays are refused")
    with pytest.raises(ChannelError, match="frequencies for"):
        insertion_loss_db(np.linspace(1e6, 2e9, 10), np.ones(9), 1e9)
    freq = grid(top=10e9)
    with pytest.raises(ChannelError, match="differ"):
        response_from_spectrum(freq, np.ones(freq.size), np.ones(freq.size - 1))


def test_garbled_grids_raise():
    print("grids off 0 Hz, uneven, out of range or not finite are refused")
    freq = grid(top=10e9)
    with pytest.raises(ChannelError, match="0 Hz"):
        response_from_spectrum(freq + 1e6, np.ones(freq.size), np.ones(freq.size))
    uneven = freq.copy()
    uneven[5] += 1e6
    with pytest.raises(ChannelError, match="uniform"):
        response_from_spectrum(uneven, np.ones(freq.size), np.ones(freq.size))
    with pytest.raises(ChannelError, match="outside"):
        insertion_loss_db(freq, np.ones(freq.size), 20e9)
    values = np.ones(freq.size)
    values[3] = np.nan
    with pytest.raises(ChannelError, match="finite"):
        insertion_loss_db(freq, values, 1e9)
    with pytest.raises(ChannelError, match="zero"):
        pulse_error_pct(freq, np.zeros(freq.size), freq, np.ones(freq.size))
    with pytest.raises(ChannelError, match="no step"):
        rise_time(freq, np.ones(freq.size))


def test_differential_s21_between_unequal_ports():
    print("S21: 0.2 V out of a 0.8 V source, 100 ohm source into 50 ohm")
    assert differential_s21(np.array([0.2]), np.array([0.8]), 100.0, 50.0) == pytest.approx([0.70711], abs=1e-5)
    assert differential_s21(np.array([0.2]), np.array([0.8]), 50.0, 100.0) == pytest.approx([0.35355], abs=1e-5)
    with pytest.raises(ChannelError, match="zero"):
        differential_s21(np.array([0.2, 0.1]), np.array([0.8, 0.0]))


def test_input_shapes_and_ports_checked():
    print("two-dimensional values, unequal voltages, a negative port")
    freq = np.linspace(1e6, 2e9, 10)
    with pytest.raises(ChannelError, match="one-dimensional"):
        insertion_loss_db(freq, np.ones((10, 1)), 1e9)
    with pytest.raises(ChannelError, match="equal shape"):
        differential_s21(np.ones(3), np.ones(4))
    with pytest.raises(ChannelError, match="equal shape"):
        differential_s21(np.ones(0), np.ones(0))
    with pytest.raises(ChannelError, match="positive"):
        differential_s21(np.ones(3), np.ones(3), z_source=100.0, z_load=-50.0)
    with pytest.raises(ChannelError, match="positive"):
        differential_s21(np.ones(3), np.ones(3), z_source=-100.0, z_load=50.0)


@pytest.mark.parametrize("freq", [[2e9, 1e9], [1e6, 1e9, 1e9], [1e6, 3e9, 2e9, 4e9]])
def test_frequencies_must_rise(freq):
    with pytest.raises(ChannelError, match="rise strictly"):
        insertion_loss_db(freq, np.ones(len(freq)), 1.5e9)


def test_loss_between_the_last_two_frequencies():
    freq = np.array([1e6, 1e9, 2e9])
    s21 = np.array([1.0, 0.5, 0.25])
    assert insertion_loss_db(freq, s21, 1.5e9) == pytest.approx(9.0309, abs=1e-4)
    with pytest.raises(ChannelError, match="zero"):
        insertion_loss_db(freq, np.array([1.0, 0.0, 0.25]), 1.5e9)


@pytest.mark.parametrize("rise, width", [(0.0, WIDTH), (-RISE, WIDTH), (WIDTH, WIDTH), (2 * WIDTH, WIDTH)])
def test_trapezoid_needs_a_rise_below_its_width(rise, width):
    with pytest.raises(ChannelError, match="0 < rise < width"):
        trapezoid_spectrum(grid(top=10e9), 1.0, DELAY, rise, width)


def test_inverse_fft_grid_and_length():
    print("inverse FFT: 3 frequencies to 2 GHz, then 501 to 50 GHz")
    time, waveform = response_from_spectrum([0.0, 1e9, 2e9], np.ones(3), np.array([1.0, 0.0, 0.0]))
    assert time.tolist() == pytest.approx([0.0, 0.25e-9, 0.5e-9, 0.75e-9], abs=1e-21)
    assert waveform.tolist() == pytest.approx([1e9] * 4, rel=1e-12)
    freq = grid(top=50e9)
    time, _ = response_from_spectrum(freq, np.ones(freq.size), np.ones(freq.size))
    assert time.size == 1000
    assert time[1] == pytest.approx(1 / 100e9, rel=1e-12)
    with pytest.raises(ChannelError, match="three"):
        response_from_spectrum([0.0, 1e9], np.ones(2), np.ones(2))


def test_inverse_fft_grid_must_be_uniform_to_a_millionth():
    freq = grid(top=10e9)
    uneven = freq.copy()
    uneven[5] += 1.5e-6 * 100e6
    with pytest.raises(ChannelError, match="uniform"):
        response_from_spectrum(uneven, np.ones(freq.size), np.ones(freq.size))
    uneven[5] = freq[5] + 0.5e-6 * 100e6
    response_from_spectrum(uneven, np.ones(freq.size), np.ones(freq.size))


def test_pulse_error_at_the_ends_of_the_transient():
    print("pulse error: the IFFT off by 1 % at the last transient sample only, and two samples of overlap")
    time = np.linspace(0.0, 1e-9, 11)
    transient = np.full(11, 2.0)
    ifft = np.full(11, 2.0)
    ifft[-1] = 2.02
    assert pulse_error_pct(time, transient, time, ifft) == pytest.approx(1.0, rel=1e-9)
    late = np.array([0.9e-9, 1.0e-9, 1.1e-9])
    assert pulse_error_pct(time, transient, late, np.array([2.0, 2.04, 5.0])) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(ChannelError, match="does not overlap"):
        pulse_error_pct(time, transient, late[1:], np.ones(2))


def test_step_swing_from_the_last_sample():
    time = np.linspace(0.0, 1e-9, 11)
    step = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 1.6])
    assert crossing_time(time, step, 0.25) == pytest.approx(0.2e-9, rel=1e-9)


@pytest.mark.parametrize("fraction", [0.0, -0.1, 1.5])
def test_crossing_outside_the_step_fails(fraction):
    time = np.linspace(0, 1e-9, 101)
    step = 1.0 - np.exp(-time / TAU)
    with pytest.raises(ChannelError, match="no crossing"):
        crossing_time(time, step, fraction)


def test_trapezoid_spectrum_known_answer():
    print("trapezoid: 0.3 V for 500 ps, its area at 0 Hz and a zero at 1/width")
    spectrum = trapezoid_spectrum(np.array([0.0, 2e9]), 0.3, DELAY, RISE, WIDTH)
    assert spectrum[0] == pytest.approx(0.3 * WIDTH, rel=1e-12)
    assert abs(spectrum[1]) == pytest.approx(0.0, abs=1e-20)
    later = trapezoid_spectrum(np.array([1e9]), 0.3, DELAY + 100e-12, RISE, WIDTH)
    earlier = trapezoid_spectrum(np.array([1e9]), 0.3, DELAY, RISE, WIDTH)
    assert np.angle(later[0] / earlier[0]) == pytest.approx(-2 * np.pi * 1e9 * 100e-12, abs=1e-9)
