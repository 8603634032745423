"""Lane waveform measurements"""

import numpy as np

from rawhide.spice import SpiceError


# Input checks
# A trace that cannot be measured raises SpiceError, as a failed run does, so that every bench
# stops on it with its own message.

def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise SpiceError(f"{name} is not a trace of numbers ({exc})") from exc
    if array.ndim != 1:
        raise SpiceError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise SpiceError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise SpiceError(f"{name} holds {np.count_nonzero(~np.isfinite(array))} non-finite values")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} must be a number, got {value!r}") from exc
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite ({number})")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(name, value, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.dtype.kind not in "biuf" or not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int64)


def _waveform(t, signals):
    """Check a time axis and a dict of signals on it, and drop repeated time points."""
    time = _series("t", t)
    arrays = []
    for name, signal in signals.items():
        array = _series(name, signal)
        if array.size != time.size:
            raise SpiceError(f"{name} has {array.size} points for {time.size} time points")
        arrays.append(array)

    # Keep the last copy of each repeated time point
    keep = np.append(time[1:] != time[:-1], True)
    time = time[keep]
    arrays = [array[keep] for array in arrays]

    if time.size < 2:
        raise SpiceError("t needs at least two distinct time points")
    if np.any(np.diff(time) <= 0):
        first = int(np.argmax(np.diff(time) <= 0))
        raise SpiceError(f"t decreases after index {first} ({time[first]!r} s)")
    return time, arrays


def _window(time, start, stop):
    start = time[0] if start is None else _number("start", start)
    stop = time[-1] if stop is None else _number("stop", stop)
    if start >= stop:
        raise ValueError(f"window start {start} s is not before stop {stop} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}) s lies outside the data [{time[0]}, {time[-1]}] s")
    return start, stop


# Patterns

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1, Fibonacci form), one output bit per shift."""
    count = _count("count", count, 1)
    seed = _count("seed", seed, 0)
    if seed == 0 or seed > 0x7F:
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed:#x}")

    state = seed
    bits = np.empty(count, dtype=np.int64)
    for k in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


# Resampling and crossings

def uniform(t, v, step):
    """Interpolate v linearly onto a uniform grid from t[0] with the given step."""
    time, (value,) = _waveform(t, {"v": v})
    step = _number("step", step, positive=True)
    span = time[-1] - time[0]
    if span < step:
        raise ValueError(f"data span {span} s is shorter than one step of {step} s")

    # Round the count up slightly so that an exact multiple of step keeps its last point
    points = int(np.floor(span / step * (1 + 1e-12))) + 1
    grid = np.minimum(time[0] + step * np.arange(points), time[-1])
    return grid, np.interp(grid, time, value)


def crossings(t, v, level=0.0, start=None, stop=None):
    """Linearly interpolated crossings of level in [start, stop), with +1 rising and -1 falling."""
    time, (value,) = _waveform(t, {"v": v})
    level = _number("level", level)
    start, stop = _window(time, start, stop)
    offset = value - level

    # Step over samples that sit exactly on the level
    # A run of such samples counts once, at its middle, and only if the sign changes across it.
    nonzero = np.flatnonzero(offset != 0)
    if nonzero.size < 2:
        return np.empty(0), np.empty(0, dtype=np.int64)
    before = nonzero[:-1]
    after = nonzero[1:]
    change = np.sign(offset[before]) != np.sign(offset[after])
    before = before[change]
    after = after[change]

    adjacent = after == before + 1
    times = np.empty(before.size)
    fraction = offset[before] / (offset[before] - offset[after])
    times[adjacent] = (time[before] + fraction * (time[after] - time[before]))[adjacent]
    times[~adjacent] = 0.5 * (time[before + 1] + time[after - 1])[~adjacent]
    directions = np.where(offset[after] > 0, 1, -1)

    inside = (times >= start) & (times < stop)
    return times[inside], directions[inside]


# Eye

def eye(t, v, bits, arrival, ui, step=None):
    """Width, inner height and centre of the eye of v against the bits that were sent.

    Bit k of bits is taken to start at arrival + k * ui. Each bit is sampled from half a UI
    before its start to half a UI after its end, so the arrival time may be off by less than
    half a UI. The width is the widest span of phases in which every bit has its sent sign, and
    the height is the lowest one (one_v) less the highest zero (zero_v) at the middle of that
    span, which is returned as centre_s for the first bit. A closed eye has zero width, and its
    height is taken against 0 V where the eye is least closed: the lowest one, if below 0 V, less
    the highest zero, if above it.
    """
    time, (value,) = _waveform(t, {"v": v})
    bits = _bits("bits", bits)
    arrival = _number("arrival", arrival)
    ui = _number("ui", ui, positive=True)
    step = ui / 1000 if step is None else _number("step", step, positive=True)
    if step > ui / 50:
        raise ValueError(f"step {step} s is coarser than a fiftieth of a UI")
    if bits.size < 8:
        raise ValueError(f"{bits.size} bits given, at least 8 are needed")
    if bits.min() == bits.max():
        raise ValueError(f"all {bits.size} bits are {bits[0]}, both values are needed")

    # Scan two UIs around every bit
    phases = -0.5 * ui + step * np.arange(int(np.floor(2 * ui / step * (1 + 1e-12))) + 1)
    first = arrival + phases[0]
    last = arrival + (bits.size - 1) * ui + phases[-1]
    if first < time[0] or last > time[-1]:
        raise ValueError(f"the bits need data over [{first}, {last}] s, "
                         f"outside the data [{time[0]}, {time[-1]}] s")

    # Track the lowest one and the highest zero at every phase
    lowest_one = np.full(phases.size, np.inf)
    highest_zero = np.full(phases.size, -np.inf)
    for chunk in range(0, bits.size, 256):
        index = np.arange(chunk, min(chunk + 256, bits.size))
        samples = np.interp(arrival + index[:, None] * ui + phases, time, value)
        ones = bits[index] == 1
        if np.any(ones):
            lowest_one = np.minimum(lowest_one, samples[ones].min(axis=0))
        if np.any(~ones):
            highest_zero = np.maximum(highest_zero, samples[~ones].max(axis=0))
    margin = np.minimum(lowest_one, -highest_zero)

    # Measure a closed eye against 0 V, where it is least closed
    # An eye open at some other level must not read a positive height with zero width.
    is_open = margin > 0
    if not np.any(is_open):
        closure = np.minimum(lowest_one, 0.0) - np.maximum(highest_zero, 0.0)
        best = int(np.argmax(closure))
        return {"width_s": 0.0, "height_v": float(closure[best]), "centre_s": float(arrival + phases[best]),
                "one_v": float(lowest_one[best]), "zero_v": float(highest_zero[best])}
    if is_open[0] or is_open[-1]:
        raise ValueError("the eye opening reaches the end of the scan, "
                         "so the arrival time is off by half a UI or more")

    # Interpolate both ends of every opening at 0 V
    changes = np.diff(is_open.astype(int))
    rises = np.flatnonzero(changes == 1)
    falls = np.flatnonzero(changes == -1)
    left = phases[rises] + step * margin[rises] / (margin[rises] - margin[rises + 1])
    right = phases[falls] + step * margin[falls] / (margin[falls] - margin[falls + 1])
    widest = int(np.argmax(right - left))
    centre = 0.5 * (left[widest] + right[widest])
    one = float(np.interp(centre, phases, lowest_one))
    zero = float(np.interp(centre, phases, highest_zero))
    return {"width_s": float(right[widest] - left[widest]), "height_v": one - zero,
            "centre_s": float(arrival + centre), "one_v": one, "zero_v": zero}


# Settled levels

def settled_levels(t, v, bits, t0, ui, min_run=4, at=0.8):
    """Value of v at fraction at of the last bit of every run of min_run or more equal bits."""
    time, (value,) = _waveform(t, {"v": v})
    runs = _runs(bits, min_run)
    t0 = _number("t0", t0)
    ui = _number("ui", ui, positive=True)
    at = _number("at", at)
    if not 0 <= at <= 1:
        raise ValueError(f"at must lie in [0, 1], got {at}")

    instants = t0 + (runs[:, 1] + at) * ui
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        first = int(np.argmax(outside))
        raise ValueError(f"run ending at bit {runs[first, 1]} is sampled at {instants[first]} s, "
                         f"outside the data [{time[0]}, {time[-1]}] s")
    return np.interp(instants, time, value)


def _runs(bits, min_run):
    """Rows of (bit value, index of last bit) for runs of min_run or more equal bits."""
    bits = _bits("bits", bits)
    min_run = _count("min_run", min_run, 1)
    edges = np.flatnonzero(np.diff(bits)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [bits.size])) - 1
    long = (ends - starts + 1) >= min_run
    if not np.any(long):
        raise ValueError(f"no run of {min_run} or more equal bits in {bits.size} bits")
    return np.column_stack((bits[starts[long]], ends[long]))


def vod(t, vdiff, bits, t0, ui):
    """Smallest and largest settled differential peak over runs of 4 or more equal bits."""
    levels = settled_levels(t, vdiff, bits, t0, ui, min_run=4)
    values = _runs(bits, 4)[:, 0]

    # Reject a settled level of the wrong sign
    # A swapped pair or a misplaced t0 would otherwise pass on magnitude alone.
    wrong = np.flatnonzero((levels > 0) != (values == 1))
    if wrong.size:
        k = int(wrong[0])
        raise ValueError(f"{wrong.size} settled levels have the wrong sign, "
                         f"the first is {levels[k]} V for a run of {values[k]}s")
    peaks = np.abs(levels)
    return float(peaks.min()), float(peaks.max())


def vcm_error(t, vcm, bits, t0, ui, vref=0.6):
    """Largest distance of the settled common mode from vref."""
    vref = _number("vref", vref)
    levels = settled_levels(t, vcm, bits, t0, ui, min_run=4)
    return float(np.max(np.abs(levels - vref)))


# Duty cycle

def dcd_signed(t, vdiff, start, stop):
    """Mean high width less mean low width, from whole intervals in [start, stop)."""
    times, directions = crossings(t, vdiff, 0.0, start, stop)
    if times.size < 3:
        raise ValueError(f"{times.size} crossings in the window, at least 3 are needed")

    widths = np.diff(times)
    rising = directions[:-1] == 1
    return float(widths[rising].mean() - widths[~rising].mean())


def dcd(t, vdiff, start, stop):
    """Absolute duty-cycle distortion in seconds."""
    return abs(dcd_signed(t, vdiff, start, stop))


# Energy

def energy_breakdown(t, powers, start, stop):
    """Energy in joules of every named power trace over [start, stop)."""
    if not isinstance(powers, dict) or not powers:
        raise ValueError("powers must be a non-empty dict of name to power trace")
    names = list(powers)
    time, traces = _waveform(t, {f"power {name}": powers[name] for name in names})
    start, stop = _window(time, start, stop)

    # Cut every trace at the window edges
    inner = (time > start) & (time < stop)
    axis = np.concatenate(([start], time[inner], [stop]))
    result = {}
    for name, trace in zip(names, traces):
        power = np.interp(axis, time, trace)
        result[name] = float(np.trapezoid(power, axis))
    return result


def energy(t, powers, start, stop, bits):
    """Energy per bit in joules over [start, stop) for the given number of bits."""
    bits = _number("bits", bits, positive=True)
    total = sum(energy_breakdown(t, powers, start, stop).values())
    if total <= 0:
        raise ValueError(f"total energy is {total} J, check the sign of the supply currents")
    return total / bits


# Received bit streams

def words_to_bits(words):
    """Flatten (N, 8) received words, d0 first, into one bit stream in time order."""
    array = np.asarray(words)
    if array.ndim != 2 or array.shape[1] != 8:
        raise ValueError(f"words must have shape (N, 8), got {array.shape}")
    return _bits("words", array.reshape(-1))


def swap_pairs(bits):
    """Exchange bits 2k and 2k+1."""
    bits = _bits("bits", bits)
    if bits.size % 2:
        raise ValueError(f"bits has odd length {bits.size}, the last bit has no partner")
    return bits.reshape(-1, 2)[:, ::-1].reshape(-1).copy()


def find_marker(bits, marker):
    """Index of the single occurrence of marker in bits."""
    bits = _bits("bits", bits)
    marker = _bits("marker", marker)
    if marker.size > bits.size:
        raise ValueError(f"marker of {marker.size} bits is longer than the stream of {bits.size}")

    windows = np.lib.stride_tricks.sliding_window_view(bits, marker.size)
    hits = np.flatnonzero(np.all(windows == marker, axis=1))
    if hits.size == 0:
        raise ValueError(f"marker not found in {bits.size} bits")
    if hits.size > 1:
        raise ValueError(f"marker found {hits.size} times (at {hits[:4].tolist()}), latency is ambiguous")
    return int(hits[0])


def compare(rx_bits, tx_bits, start):
    """Errors and bits compared between rx_bits[start:start + len(tx_bits)] and tx_bits."""
    rx_bits = _bits("rx_bits", rx_bits)
    tx_bits = _bits("tx_bits", tx_bits)
    start = _count("start", start, 0)
    if start + tx_bits.size > rx_bits.size:
        raise ValueError(f"rx_bits has {rx_bits.size} bits, {start + tx_bits.size} are needed")
    received = rx_bits[start:start + tx_bits.size]
    return int(np.count_nonzero(received != tx_bits)), int(tx_bits.size)
