"""Loop gain of a loop broken at one node"""

import numpy as np


class LoopGainError(ValueError):
    pass


def loop_figures(freq, forward, returned, at=1e9):
    """Figures of the loop gain T = -returned/forward of a negative-feedback loop.

    freq is rising in Hz; forward is the injected voltage past the break and returned the
    voltage that comes back to the other side. Returns the gain in dB at the lowest frequency,
    the highest gain in dB over the sweep, the gain in dB and the lag in degrees at `at`, and,
    when |T| falls through 1 inside the sweep, the unity-gain frequency in MHz and the phase
    margin in degrees.
    """
    freq = np.asarray(freq, dtype=float)
    forward = np.asarray(forward, dtype=complex)
    returned = np.asarray(returned, dtype=complex)
    if freq.ndim != 1 or len(freq) < 2 or forward.shape != freq.shape or returned.shape != freq.shape:
        raise LoopGainError("frequency, forward and returned traces must be 1-D of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(forward)) and np.all(np.isfinite(returned))):
        raise LoopGainError("non-finite point in the loop traces")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopGainError("frequencies must be positive and rising")
    if np.any(forward == 0):
        raise LoopGainError("no injected signal at some frequency")
    if not freq[0] <= at <= freq[-1]:
        raise LoopGainError(f"{at:g} Hz lies outside the sweep")
    loop = -returned / forward
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopGainError(f"loop phase {phase[0]:.0f} degrees at {freq[0]:g} Hz: not negative feedback")
    phase -= 360 * np.round(phase[0] / 360)
    gain_db = 20 * np.log10(np.abs(loop))
    logf = np.log10(freq)
    figures = {
        "loop_gain_db": gain_db[0],
        "loop_peak_db": gain_db.max(),
        "loop_gain_at_db": np.interp(np.log10(at), logf, gain_db),
        "loop_lag_at_deg": -np.interp(np.log10(at), logf, phase),
    }
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(falls):
        i = falls[0]
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        logf_unity = logf[i] + share * (logf[i + 1] - logf[i])
        figures["loop_unity_mhz"] = 10 ** logf_unity / 1e6
        figures["loop_phase_margin_deg"] = 180 + phase[i] + share * (phase[i + 1] - phase[i])
    return figures
