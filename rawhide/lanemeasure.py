"""Lane bench measurements"""

import numpy as np

from rawhide import measure, stimulus
from rawhide.spice import SpiceError

UI = stimulus.UI

# Logic levels within this fraction of vdd from vdd/2 count as unknown
UNKNOWN_BAND = 0.2

# Slicer outputs are read this long after the rising edge of their own clock
SLICER_READ_DELAY = 450e-12


def log(message):
    print(message, flush=True)


# Trace checks
# A NaN would read as a settled 0 and a short trace would be padded by interpolation, so both
# stop the bench.

def time_axis(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise SpiceError(f"the time axis needs at least two points, it has shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise SpiceError("the time axis holds non-finite values")
    if np.any(np.diff(time) < 0):
        first = int(np.argmax(np.diff(time) < 0))
        raise SpiceError(f"the time axis decreases after point {first} ({time[first]:g} s)")
    return time


def checked(name, values, size):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,):
        raise SpiceError(f"trace {name} has shape {values.shape} for {size} time points")
    bad = np.count_nonzero(~np.isfinite(values))
    if bad:
        raise SpiceError(f"trace {name} holds {bad} non-finite values")
    return values


def trace(wave, name, size):
    if name not in wave:
        raise SpiceError(f"the waveform has no trace {name}")
    return checked(name, wave[name], size)


def sample_levels(time, wave, at, vdd):
    """Logic levels of wave at the instants at, with -1 for a level inside the unknown band."""
    time = time_axis(time)
    wave = checked("sampled", wave, time.size)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError(f"sampling instants reach outside the data [{time[0]}, {time[-1]}] s")
    values = np.interp(at, time, wave)
    levels = (values > vdd / 2).astype(int)
    levels[np.abs(values - vdd / 2) < UNKNOWN_BAND * vdd] = -1
    return levels


def received_words(time, wave, vdd, window=200e-12):
    """Words as the logic captures them on the rising edges of rck_logic.

    A bit that is not settled for window on both sides of the edge counts as unknown, which
    stands for the setup and hold times of the logic's flip-flops.
    """
    time = time_axis(time)
    clock_times, directions = measure.crossings(time, trace(wave, "v(rck_logic)", time.size), level=vdd / 2)
    rising = clock_times[directions > 0]
    rising = rising[(rising - window > time[0]) & (rising + window < time[-1])]
    if rising.size == 0:
        raise ValueError("rck_logic has no rising edge inside the data")

    # Mark a bit unknown if it moves inside the setup or hold window
    columns = []
    for bit in range(stimulus.WORD_BITS):
        output = trace(wave, f"v(r{bit})", time.size)
        setup, edge, hold = (sample_levels(time, output, rising + shift, vdd)
                             for shift in (-window, 0.0, window))
        column = edge.copy()
        column[(setup != edge) | (hold != edge)] = -1
        columns.append(column)
    return np.stack(columns, axis=1)


def slicer_stream(time, wave, vdd):
    """Bits straight from the two slicers in time order, with the time of each clock edge."""
    time = time_axis(time)
    samples = []
    for clock, output in (("v(clke)", "v(qe)"), ("v(clko)", "v(qo)")):
        clock_times, directions = measure.crossings(time, trace(wave, clock, time.size), level=vdd / 2)
        rising = clock_times[directions > 0]
        rising = rising[rising + SLICER_READ_DELAY < time[-1]]
        levels = sample_levels(time, trace(wave, output, time.size), rising + SLICER_READ_DELAY, vdd)
        samples += list(zip(rising, levels))
    if not samples:
        raise ValueError("the slicer clocks have no rising edge inside the data")
    samples.sort()
    return np.array([level for _, level in samples], dtype=int), np.array([t for t, _ in samples])


def find_latency(levels, sequence):
    """Index in the received levels of the first sent bit, from the marker.

    An unknown bit never matches, so the marker must arrive settled.
    """
    marker = sequence.marker
    if levels.size < marker.size:
        raise ValueError(f"{levels.size} received bits, shorter than the marker")
    windows = np.lib.stride_tricks.sliding_window_view(levels, marker.size)
    hits = np.flatnonzero(np.all(windows == marker, axis=1))
    if hits.size == 0:
        raise ValueError(f"marker not found in {levels.size} received bits")
    if hits.size > 1:
        raise ValueError(f"marker found {hits.size} times (at {hits[:4].tolist()}), latency is ambiguous")
    return int(hits[0]) - sequence.marker_start


def compare_stream(name, rx_levels, sequence):
    """Errors and settled bits compared over the 1010 burst and the PRBS.

    rx_levels holds 0, 1 or -1 for a bit that was not settled. An unsettled bit, or a sent bit
    missing from the end of the stream, counts as an error and not as a compared bit.
    """
    levels = np.asarray(rx_levels).reshape(-1)
    if levels.size == 0 or not np.all(np.isin(levels, (-1, 0, 1))):
        raise ValueError(f"{name}: received levels must be 0, 1 or -1")
    levels = levels.astype(int)
    latency = find_latency(levels, sequence)

    # Compare every received bit from the burst to the end of the PRBS
    first = sequence.burst_start
    last = sequence.prbs_start + sequence.prbs_length
    sent = sequence.bits[first:last]
    received = levels[latency + first:latency + last]
    missing = sent.size - received.size
    sent = sent[:received.size]
    unknown = received < 0
    wrong = received != sent
    settled = int(np.count_nonzero(~unknown))
    errors = int(np.count_nonzero(wrong)) + missing

    burst_errors = int(np.count_nonzero(wrong[:sequence.burst_length]))
    log(f"{name}: marker at received bit {latency + sequence.marker_start}, {errors} errors "
        f"({burst_errors} in the 1010 burst, {errors - burst_errors - missing} in the PRBS, "
        f"{missing} bits missing at the end), {settled} settled bits compared, "
        f"{int(unknown.sum())} unsettled")
    return errors, settled


def transmit_origin(time, vdiff, sequence, capture_edge):
    """Time at which bit 0 of the sequence would start at the transmitter pads."""
    times, directions = measure.crossings(time, vdiff, level=0.0, start=capture_edge)
    rising = times[directions > 0]
    if len(rising) == 0:
        raise ValueError("no marker edge at the transmitter pads")
    origin = rising[0] - sequence.marker_start * UI

    # Refine on the burst, whose every bit boundary is an edge
    start = origin + (sequence.burst_start + 0.5) * UI
    stop = origin + (sequence.burst_start + sequence.burst_length - 0.5) * UI
    times, _ = measure.crossings(time, vdiff, level=0.0, start=start, stop=stop)
    offsets = (times - origin + UI / 2) % UI - UI / 2
    if len(offsets) < sequence.burst_length // 2:
        raise ValueError(f"{len(offsets)} burst edges at the transmitter pads, "
                         f"at least {sequence.burst_length // 2} are needed")
    return origin + float(np.mean(offsets))


def plot_eye(path, time, vdiff, start, stop, centre, result=None):
    """Fold vdiff over two UIs around the eye centre, with the opening of an eye result marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid_t, grid_v = measure.uniform(time, vdiff, 1e-12)
    keep = (grid_t >= start) & (grid_t < stop)
    grid_t, grid_v = grid_t[keep], grid_v[keep]
    if grid_t.size < 2:
        raise ValueError(f"no data to plot in [{start}, {stop}) s")
    phase = (grid_t - centre + UI) % (2 * UI) - UI
    order = np.argsort(grid_t)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
    for segment in np.split(order, breaks):
        axes.plot(phase[segment] * 1e12, grid_v[segment] * 1e3, color="tab:blue", linewidth=0.5)

    # Mark the width at 0 V and the inner opening at the centre
    if result is not None:
        half_width = 0.5 * result["width_s"] * 1e12
        axes.plot([-half_width, half_width], [0.0, 0.0], color="tab:red", linewidth=1.5)
        axes.plot([0.0, 0.0], [result["zero_v"] * 1e3, result["one_v"] * 1e3], color="tab:red", linewidth=1.5)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("differential voltage at receiver pad (mV)")
    axes.set_title("Receiver pad eye, PRBS7 at 2 Gb/s, transistor lane")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
