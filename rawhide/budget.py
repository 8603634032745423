"""Statistical eye and timing margin of the lane model"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import special

from rawhide import measure, modelparams

UI_PS = 500.0
TARGET_BER = 1e-12

# Steps count as settled within this of their last value, as in the lane model
SETTLED_MV = 0.01

# Assumed figures that the params file does not carry
# Each is the specification's limit on the block's own row, so the budget spends no less than a
# block that passes its row can cost.
OFFSET_MV = 20.0
OFFSET_SOURCE = "the specification's limit on slicer offset under mismatch (rx_offset row)"
DCD_PS = 25.0
DCD_SOURCE = "the specification's limit on duty-cycle distortion at the pads (dcd row), taken for the forwarded clock"
APERTURE_SOURCE = ("params aperture_ps, the slicer's integration time from the noise run, a window that closes at "
                   "the sample as in the lane model")


class BudgetError(ValueError):
    pass


@dataclass
class Term:
    name: str
    value: float
    unit: str
    source: str


@dataclass
class Budget:
    margin_ui: float
    width_ps: float
    centre_ps: float
    phases_ps: np.ndarray
    ber: np.ndarray
    terms: list = field(default_factory=list)


def q_function(x):
    """Probability that a unit Gaussian exceeds x."""
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / np.sqrt(2.0))


def prbs7_period():
    return measure.prbs7(127)


# Pad waveform

def settled_bits(rise, fall, tolerance_mv=SETTLED_MV):
    """Bits over which the newest step and the settled level of the oldest span both steps' motion."""
    moving = (np.abs(rise - rise[-1]) > tolerance_mv) | (np.abs(fall - fall[-1]) > tolerance_mv)
    settled = int(np.flatnonzero(moving)[-1]) + 1 if np.any(moving) else 0
    return max(2, 1 + int(np.ceil(settled / UI_PS)))


def periodic_wave(params, pattern, periods=3):
    """Pad voltage (mV) of a repeated pattern on a 1 ps grid, bit k crossing 0 V at k UI.

    As in the lane model, the voltage is the settled level of the oldest bit whose step has
    ended plus the steps of the transitions since then, so that rising and falling steps of
    slightly different swings never add up over many bits. The periods argument only checks
    that the result is steady.
    """
    pattern = np.asarray(pattern, dtype=int)
    rise = np.asarray(params["step_rise_mv"], dtype=float)
    fall = np.asarray(params["step_fall_mv"], dtype=float)
    start = float(params["step_start_ps"][0])
    low = float(params["level_low_mv"][0])
    levels = np.array([low, low + rise[-1]])
    reach = settled_bits(rise, fall)

    # Newest bit whose step has begun, and the phase since it began
    points = int(pattern.size * UI_PS)
    time = (periods - 1) * pattern.size * UI_PS + np.arange(points)
    newest = np.floor((time - start) / UI_PS).astype(int)
    phase = time - start - newest * UI_PS

    def bit(index):
        return pattern[index % pattern.size]

    wave = levels[bit(newest - reach + 1)]
    grid = start + np.arange(rise.size)
    for i in range(reach - 1):
        newer = bit(newest - i)
        older = bit(newest - i - 1)
        since = phase + start + i * UI_PS
        step = np.where(newer == 1, np.interp(since, grid, rise, left=0.0, right=rise[-1]),
                        np.interp(since, grid, fall, left=0.0, right=fall[-1]))
        wave = wave + np.where(newer != older, step, 0.0)
    return wave


# Statistical eye

def bit_error(values, ones, offset_mv, noise_mv):
    """Error probability of every sample, decided on the sign of value plus offset plus noise.

    Without noise a sample exactly at the threshold is an error half the time.
    """
    signed = np.where(ones, values + offset_mv, -(values + offset_mv))
    if noise_mv == 0:
        return np.where(signed == 0, 0.5, (signed < 0).astype(float))
    return q_function(signed / noise_mv)


def gaussian_kernel(sigma_ps):
    """Discrete unit-area Gaussian on the 1 ps grid, out to 10 sigma."""
    reach = int(np.ceil(10 * sigma_ps))
    offsets = np.arange(-reach, reach + 1)
    kernel = np.exp(-0.5 * (offsets / sigma_ps) ** 2)
    return kernel / kernel.sum()


def bathtub(params, pattern=None, offset_mv=0.0, noise_mv=0.0, jitter_ps=0.0, spread_ps=0.0, aperture_ps=0.0):
    """BER against sampling phase (ps from the bit's own crossing), over one UI either side of the bit.

    offset_mv is the slicer's offset, added to the pad voltage before the decision. spread_ps is
    the sum of the deterministic timing terms, placed half early and half late, the worse of the
    two counting at each phase. aperture_ps is the slicer's window, which closes at the sample as
    in the lane model, and a bit is an error where either end of the window would decide it wrongly.
    """
    for name, value in (("noise_mv", noise_mv), ("jitter_ps", jitter_ps), ("spread_ps", spread_ps),
                        ("aperture_ps", aperture_ps)):
        if not np.isfinite(value) or value < 0:
            raise BudgetError(f"{name} must be a finite figure of 0 or more, got {value}")
    if not np.isfinite(offset_mv):
        raise BudgetError(f"offset_mv must be finite, got {offset_mv}")
    pattern = prbs7_period() if pattern is None else np.asarray(pattern, dtype=int)
    if pattern.size < 2 or pattern.min() == pattern.max():
        raise BudgetError("the pattern needs both 0 and 1")

    # Sample every bit of the period at every phase
    wave = periodic_wave(params, pattern)
    period = wave.size
    reach = int(UI_PS) + int(np.ceil(10 * jitter_ps + spread_ps)) + 2
    phases = np.arange(-reach, int(UI_PS) + reach + 1)
    index = (np.arange(pattern.size)[:, None] * int(UI_PS) + phases[None, :]) % period
    ones = pattern[:, None] == 1
    errors = bit_error(wave[index], ones, offset_mv, noise_mv)

    # Take the worse end of the aperture
    # Within a window shorter than one UI the pad crosses 0 V at most once, so the end nearer the
    # threshold holds the smallest margin.
    if aperture_ps > 0:
        opened = np.interp((index - aperture_ps) % period, np.arange(period), wave, period=period)
        errors = np.maximum(errors, bit_error(opened, ones, offset_mv, noise_mv))
    ber = errors.mean(axis=0)

    # Random jitter
    if jitter_ps > 0:
        ber = np.convolve(ber, gaussian_kernel(jitter_ps), mode="same")

    # Deterministic terms, half early and half late
    # The tails are steep, so the shift interpolates the logarithm of the BER.
    if spread_ps > 0:
        log_ber = np.log(np.maximum(ber, 1e-300))
        early = np.exp(np.interp(phases - spread_ps / 2, phases, log_ber))
        late = np.exp(np.interp(phases + spread_ps / 2, phases, log_ber))
        ber = np.maximum(early, late)

    # Keep the phases that the kernel and shifts saw whole
    inner = (phases >= -UI_PS) & (phases <= 2 * UI_PS)
    return phases[inner].astype(float), np.clip(ber[inner], 0.0, 1.0)


def worse_offset(params, offset_mv, target=TARGET_BER, **terms):
    """Phases, BER, width and centre of the narrower eye of an offset of either sign.

    Training centres the sample in the slicer's own eye, so the sign that leaves the narrower
    opening is the one that counts.
    """
    results = []
    for signed in (offset_mv, -offset_mv):
        phases, ber = bathtub(params, offset_mv=signed, **terms)
        results.append((*opening(phases, ber, target), phases, ber))
    width, centre, phases, ber = min(results, key=lambda result: result[0])
    return phases, ber, width, centre


def opening(phases, ber, target=TARGET_BER):
    """Width and centre (ps) of the opening around the lowest BER inside the bit, edges in log BER."""
    inside = (phases >= 0) & (phases <= UI_PS)
    best = int(np.flatnonzero(inside)[np.argmin(ber[inside])])
    if ber[best] >= target:
        return 0.0, float(phases[best])
    log_ber = np.log10(np.maximum(ber, 1e-300))
    level = np.log10(target)

    # Walk out to the first phase at or above the target on each side
    left = best
    while left > 0 and ber[left - 1] < target:
        left -= 1
    right = best
    while right < ber.size - 1 and ber[right + 1] < target:
        right += 1
    if left == 0 or right == ber.size - 1:
        raise BudgetError("the opening reaches the end of the phase scan")

    left_edge = np.interp(level, [log_ber[left], log_ber[left - 1]], [phases[left], phases[left - 1]])
    right_edge = np.interp(level, [log_ber[right], log_ber[right + 1]], [phases[right], phases[right + 1]])
    return float(right_edge - left_edge), float(0.5 * (left_edge + right_edge))


# Budget at the corner

def clock_terms(params):
    """Largest code step and largest residual between the chains, in ps, at the corner temperature."""
    even = np.asarray(params["clock_e_ps_corner"], dtype=float)
    odd = np.asarray(params["clock_o_ps_corner"], dtype=float)
    step = float(max(np.max(np.abs(np.diff(even))), np.max(np.abs(np.diff(odd)))))
    instant_e = float(params["instant_e_ps"][1])
    instant_o = float(params["instant_o_ps"][1])
    residual = float(np.max(np.abs((odd - instant_o) - (even - instant_e))))
    return step, residual


def budget(params_path, offset_mv=OFFSET_MV, dcd_ps=DCD_PS, aperture_ps=None, target=TARGET_BER):
    """Statistical eye and timing margin at the corner of a params file.

    aperture_ps replaces the params' aperture for a hand study only.
    """
    params = modelparams.read_params(params_path)
    aperture_source = APERTURE_SOURCE
    if aperture_ps is None:
        aperture_ps = float(params["aperture_ps"][0])
    else:
        aperture_source = "given by hand in place of the params' aperture_ps"
    step, residual = clock_terms(params)
    noise = float(params["noise_rms_mv"][0])
    jitter = float(params["jitter_rms_ps"][0])
    model_offset = float(max(abs(params["offset_e_mv"][0]), abs(params["offset_o_mv"][0])))
    offset = max(offset_mv, model_offset)
    terms = [
        Term("ISI", 127, "bits", "PRBS7 over the measured rising and falling steps (step_rise_mv, step_fall_mv)"),
        Term("noise", noise, "mV rms", "params noise_rms_mv"),
        Term("random jitter", jitter, "ps rms", "params jitter_rms_ps"),
        Term("offset on both edges", offset,  "mV",
             OFFSET_SOURCE if offset == offset_mv else "params offset_e_mv and offset_o_mv"),
        Term("deskew quantisation", step / 2, "ps", "half the largest code step of clock_e_ps_corner and clock_o_ps_corner"),
        Term("residual between the chains", residual, "ps",
             "largest clock_o less instant_o against clock_e less instant_e over the codes, corner tables"),
        Term("forwarded clock DCD", dcd_ps, "ps", DCD_SOURCE),
        Term("slicer aperture", aperture_ps, "ps", aperture_source),
    ]
    spread = step / 2 + residual + dcd_ps
    phases, ber, width, centre = worse_offset(params, offset, target, noise_mv=noise, jitter_ps=jitter,
                                              spread_ps=spread, aperture_ps=aperture_ps)
    return Budget(margin_ui=width / UI_PS, width_ps=width, centre_ps=centre, phases_ps=phases, ber=ber,
                  terms=terms)


def plot_bathtub(path, result, target=TARGET_BER):
    """Write the bathtub of a budget as a PNG, the opening at the target BER marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    axes.semilogy(result.phases_ps / UI_PS, np.maximum(result.ber, 1e-30), color="black")
    axes.axhline(target, color="grey", linestyle="--")
    left = (result.centre_ps - result.width_ps / 2) / UI_PS
    right = (result.centre_ps + result.width_ps / 2) / UI_PS
    if result.width_ps > 0:
        axes.plot([left, right], [target, target], color="red", linewidth=3)
    axes.set_xlim(-0.25, 1.25)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase from the bit's crossing (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(f"Lane model bathtub, {result.margin_ui:.3f} UI at {target:g}")
    axes.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def report(params_path, plot=None, print_margin=True, **assumed):
    """Print the budget's figures, each term with its source, and return the budget."""
    print(f"budget: params {params_path}", flush=True)
    result = budget(params_path, **assumed)
    for term in result.terms:
        print(f"budget: {term.name} {term.value:g} {term.unit} ({term.source})", flush=True)
    print(f"budget: opening {result.width_ps:.1f} ps at BER {TARGET_BER:g}, centre {result.centre_ps:.1f} ps "
          "after the bit's crossing", flush=True)
    print(f"budget_noise_rms_mv = {result.terms[1].value:.4g}")
    print(f"budget_jitter_rms_ps = {result.terms[2].value:.4g}")
    print(f"budget_offset_mv = {result.terms[3].value:.4g}")
    print(f"budget_quantisation_ps = {result.terms[4].value:.4g}")
    print(f"budget_residual_ps = {result.terms[5].value:.4g}")
    print(f"budget_dcd_ps = {result.terms[6].value:.4g}")
    print(f"budget_aperture_ps = {result.terms[7].value:.4g}")
    if print_margin:
        print(f"margin_ui = {result.margin_ui:.4f}", flush=True)
    if plot:
        plot_bathtub(plot, result)
        print(f"budget: bathtub written to {plot}", flush=True)
    return result


def margin_from_file(params_path, workdir=None, **assumed):
    """Margin in UI of a params file, its terms printed and its bathtub written into workdir.

    The caller prints margin_ui itself.
    """
    plot = None
    if workdir is not None:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        plot = Path(workdir) / "bathtub.png"
    return report(params_path, plot=plot, print_margin=False, **assumed).margin_ui


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical eye and timing margin at 1e-12 of a params file")
    parser.add_argument("params", type=Path)
    parser.add_argument("--plot", type=Path, help="write the bathtub as a PNG")
    parser.add_argument("--offset-mv", type=float, default=OFFSET_MV)
    parser.add_argument("--dcd-ps", type=float, default=DCD_PS)
    args = parser.parse_args(argv)
    try:
        report(args.params, plot=args.plot, offset_mv=args.offset_mv, dcd_ps=args.dcd_ps)
    except (BudgetError, modelparams.ParamsError) as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
