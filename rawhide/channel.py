"""Channel measurements"""

import numpy as np


class ChannelError(ValueError):
    pass


def _as_arrays(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.ndim != 1:
        raise ChannelError(f"{name}: frequency and values must be one-dimensional")
    if freq.size == 0:
        raise ChannelError(f"{name}: empty frequency array")
    if freq.size != values.size:
        raise ChannelError(f"{name}: {freq.size} frequencies for {values.size} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ChannelError(f"{name}: frequency or values not finite")
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise ChannelError(f"{name}: frequencies must rise strictly")
    return freq, values


def differential_s21(v_out, v_source, z_source=100.0, z_load=100.0):
    """S21dd from the differential output voltage and the open-circuit source voltage."""
    v_out = np.asarray(v_out)
    v_source = np.asarray(v_source)
    if v_out.shape != v_source.shape or v_out.size == 0:
        raise ChannelError("output and source voltages must be non-empty and of equal shape")
    if np.any(v_source == 0):
        raise ChannelError("source voltage is zero")
    if z_source <= 0 or z_load <= 0:
        raise ChannelError("port impedances must be positive")
    return 2.0 * v_out / v_source * np.sqrt(z_source / z_load)


def insertion_loss_db(freq, s21, at):
    """Return -20 log10 |S21| at frequency AT, interpolated linearly in dB."""
    freq, s21 = _as_arrays(freq, s21, "insertion loss")
    if not freq[0] <= at <= freq[-1]:
        raise ChannelError(f"insertion loss: {at:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.abs(s21)
    if np.any(magnitude == 0):
        raise ChannelError("insertion loss: |S21| is zero")
    return float(np.interp(at, freq, -20.0 * np.log10(magnitude)))


def trapezoid_spectrum(freq, amplitude, delay, rise, width):
    """Fourier transform of a trapezoid pulse with equal edges.

    The pulse starts to rise at DELAY and is WIDTH wide between its 50 % points,
    as ngspice's PULSE with pw = width - rise.
    """
    freq = np.asarray(freq, dtype=float)
    if rise <= 0 or width <= rise:
        raise ChannelError("trapezoid needs 0 < rise < width")
    center = delay + rise / 2.0 + width / 2.0
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * rise)
            * np.exp(-2j * np.pi * freq * center))


def response_from_spectrum(freq, transfer, spectrum):
    """Inverse FFT of TRANSFER times SPECTRUM on a uniform grid from 0 Hz.

    Return (time, waveform) over one period 1/df, sampled at 1/(2 fmax).
    """
    freq, transfer = _as_arrays(freq, transfer, "inverse FFT")
    spectrum = np.asarray(spectrum)
    if spectrum.shape != transfer.shape:
        raise ChannelError("inverse FFT: spectrum and transfer differ in length")
    if freq.size < 3:
        raise ChannelError("inverse FFT: needs at least three frequencies")
    if freq[0] != 0:
        raise ChannelError("inverse FFT: the grid must start at 0 Hz")
    step = freq[1] - freq[0]
    if np.max(np.abs(np.diff(freq) - step)) > 1e-6 * step:
        raise ChannelError("inverse FFT: the frequency grid is not uniform")

    # Scale the discrete transform to the continuous one
    count = 2 * (freq.size - 1)
    dt = 1.0 / (count * step)
    waveform = np.fft.irfft(transfer * spectrum, n=count) / dt
    return np.arange(count) * dt, waveform


def pulse_error_pct(time, transient, ifft_time, ifft_waveform):
    """Largest difference between a transient and an IFFT response, in % of the transient peak.

    Compared at the IFFT's own samples inside the transient's span.
    """
    time, transient = _as_arrays(time, transient, "transient")
    ifft_time, ifft_waveform = _as_arrays(ifft_time, ifft_waveform, "IFFT response")
    peak = np.max(np.abs(transient))
    if peak == 0:
        raise ChannelError("pulse error: transient response is zero")
    inside = (ifft_time >= time[0]) & (ifft_time <= time[-1])
    if np.count_nonzero(inside) < 2:
        raise ChannelError("pulse error: the IFFT grid does not overlap the transient")
    reference = np.interp(ifft_time[inside], time, transient)
    return float(100.0 * np.max(np.abs(ifft_waveform[inside] - reference)) / peak)


def crossing_time(time, waveform, fraction):
    """First time a step reaches FRACTION of its swing, first to last sample, either polarity."""
    time, waveform = _as_arrays(time, waveform, "crossing")
    swing = waveform[-1] - waveform[0]
    if swing == 0:
        raise ChannelError("crossing: the waveform has no step")
    normalised = (waveform - waveform[0]) / swing
    above = np.nonzero(normalised >= fraction)[0]
    if above.size == 0 or above[0] == 0:
        raise ChannelError(f"crossing: no crossing of {fraction:.0%}")
    i = above[0]
    return float(np.interp(fraction, normalised[i - 1:i + 1], time[i - 1:i + 1]))


def rise_time(time, waveform, low=0.1, high=0.9):
    """Time from LOW to HIGH of a step's swing."""
    return crossing_time(time, waveform, high) - crossing_time(time, waveform, low)
