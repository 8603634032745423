"""Loop gain of a loop broken at one node"""

import numpy as np

# Largest phase step between sweep points
# np.unwrap takes any step under 180 degrees as the true one, so a sweep with steps near that
# could put the phase a turn off. Such a sweep is refused instead.
MAX_PHASE_STEP = 90.0


class LoopGainError(ValueError):
    pass


def check_sweep(freq, *traces):
    """Frequency axis and complex traces as arrays, refused when short, unequal, non-finite or unsorted."""
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(trace, dtype=complex) for trace in traces]
    if freq.ndim != 1 or len(freq) < 2 or any(array.shape != freq.shape for array in arrays):
        raise LoopGainError("frequency and traces must be 1-D of one length, at least two points")
    if not np.all(np.isfinite(freq)) or not all(np.all(np.isfinite(array)) for array in arrays):
        raise LoopGainError("non-finite point in the loop traces")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequencies must be positive and rising")
    return freq, arrays


def loop_gain(forward, returned):
    """T = -returned/forward, positive at low frequency for negative feedback."""
    forward = np.asarray(forward, dtype=complex)
    returned = np.asarray(returned, dtype=complex)
    if forward.shape != returned.shape:
        raise LoopGainError("forward and returned traces must be of one length")
    if np.any(forward == 0):
        raise LoopGainError("no injected signal at some frequency")
    return -returned / forward


def loop_phase(freq, loop):
    """Unwrapped phase of T in degrees, within 90 degrees of zero at the lowest frequency."""
    freq, (loop,) = check_sweep(freq, loop)
    if np.any(loop == 0):
        raise LoopGainError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if np.any(np.abs(np.diff(phase)) > MAX_PHASE_STEP):
        raise LoopGainError(f"phase moves more than {MAX_PHASE_STEP:g} degrees between sweep points")
    if abs(phase[0]) > 90:
        raise LoopGainError(f"loop phase {phase[0]:.0f} degrees at {freq[0]:g} Hz: not negative feedback")
    return phase


def unity_crossings(freq, loop):
    """(frequency, phase in degrees) where |T| passes through 1, either way."""
    phase = loop_phase(freq, loop)
    gain_db = 20 * np.log10(np.abs(loop))
    logf = np.log10(freq)
    crossings = []
    for i in np.nonzero((gain_db[:-1] >= 0) != (gain_db[1:] >= 0))[0]:
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        crossings.append((10 ** (logf[i] + share * (logf[i + 1] - logf[i])),
                          phase[i] + share * (phase[i + 1] - phase[i])))
    return crossings


def phase_crossings(freq, loop):
    """(frequency, gain in dB) where the phase of T passes an odd multiple of -180 degrees."""
    phase = loop_phase(freq, loop)
    gain_db = 20 * np.log10(np.abs(loop))
    logf = np.log10(freq)
    turns = (phase - 180) / 360
    crossings = []
    for i in range(len(phase) - 1):
        low, high = sorted((turns[i], turns[i + 1]))
        for turn in range(int(np.ceil(low)), int(np.floor(high)) + 1):
            if (turns[i] >= turn) == (turns[i + 1] >= turn):
                continue
            share = (turns[i] - turn) / (turns[i] - turns[i + 1])
            crossings.append((10 ** (logf[i] + share * (logf[i + 1] - logf[i])),
                              gain_db[i] + share * (gain_db[i + 1] - gain_db[i])))
    return crossings


def phase_margin(freq, loop):
    """Smallest phase margin over every unity-gain crossing, and that crossing's frequency."""
    crossings = unity_crossings(freq, loop)
    if not crossings:
        raise LoopGainError("the loop gain never passes through 0 dB inside the sweep")
    margins = [((180 + phase + 180) % 360 - 180, unity) for unity, phase in crossings]
    margin, unity = min(margins)
    return margin, unity


def gain_margin(freq, loop):
    """Smallest gain margin in dB over every phase crossover, and that crossover's frequency."""
    crossings = phase_crossings(freq, loop)
    if not crossings:
        raise LoopGainError("the loop phase never reaches -180 degrees inside the sweep")
    margin, crossover = min((-gain, frequency) for frequency, gain in crossings)
    return margin, crossover


def loaded_loop(forward, returned, source, load):
    """T of a loop broken with its far side unloaded, corrected for the load it drives in the loop.

    With the break's near side left open, the returned voltage is the open-circuit voltage
    behind SOURCE, and in the closed loop it drives LOAD, so T = -returned/forward/(1 + source/load).
    """
    source = np.asarray(source, dtype=complex)
    load = np.asarray(load, dtype=complex)
    if source.shape != load.shape or np.shape(forward) != source.shape:
        raise LoopGainError("source and load impedances must be of the traces' length")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(load))) or np.any(load == 0):
        raise LoopGainError("non-finite or zero impedance")
    return loop_gain(forward, returned) / (1 + source / load)


def impedance_ratio(source, load):
    """Largest |source/load| over the sweep: the error of a voltage injected between them."""
    source = np.asarray(source, dtype=complex)
    load = np.asarray(load, dtype=complex)
    if source.shape != load.shape or source.size == 0:
        raise LoopGainError("source and load impedances must be of one length")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(load))) or np.any(load == 0):
        raise LoopGainError("non-finite or zero impedance")
    return float(np.max(np.abs(source / load)))


def loop_figures(freq, loop, at=1e9):
    """Figures of the loop gain T of a negative-feedback loop, positive at low frequency.

    Every figure is required: a sweep without a unity crossing or a phase crossover raises
    LoopGainError.
    """
    freq, (loop,) = check_sweep(freq, loop)
    if not freq[0] <= at <= freq[-1]:
        raise LoopGainError(f"{at:g} Hz lies outside the sweep")
    phase = loop_phase(freq, loop)
    gain_db = 20 * np.log10(np.abs(loop))
    logf = np.log10(freq)
    pm, unity = phase_margin(freq, loop)
    gm, crossover = gain_margin(freq, loop)
    return {
        "dc_gain_db": gain_db[0],
        "peak_gain_db": gain_db.max(),
        "unity_mhz": unity / 1e6,
        "phase_margin_deg": pm,
        "phase_crossover_mhz": crossover / 1e6,
        "gain_margin_db": gm,
        "gain_at_db": np.interp(np.log10(at), logf, gain_db),
        "lag_at_deg": -np.interp(np.log10(at), logf, phase),
    }
