"""Edge timing of the receiver's runs"""

import numpy as np

from rawhide import measure, spice

# Data edge of a bench source
EDGE = 60e-12

# Pairing of clock path edges
PERIOD = 1e-9
PATH_SETTLE = 0.3e-9


class SamplingError(spice.SpiceError):
    pass


def finite_trace(name, values, size=None):
    """A one-dimensional trace of two or more finite values, of SIZE points when given, or SamplingError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise SamplingError(f"{name} is not a trace of numbers ({exc})") from exc
    if array.ndim != 1 or array.size < 2:
        raise SamplingError(f"{name} holds {array.size} points in {array.ndim} dimensions, a trace is needed")
    if size is not None and array.size != size:
        raise SamplingError(f"{name} holds {array.size} points for {size} time points")
    bad = np.count_nonzero(~np.isfinite(array))
    if bad:
        raise SamplingError(f"{name} holds {bad} non-finite values")
    return array


def finite_traces(time, **traces):
    """The time axis and each named trace on it, checked by finite_trace."""
    time = finite_trace("time", time)
    return (time, *[finite_trace(name, values, time.size) for name, values in traces.items()])


# Clock path

def folded_delays(pad_times, out_times, start, window, estimates, settle=PATH_SETTLE, period=PERIOD):
    """Delay of every code window from output edges paired with the pad edges one period apart.

    The clock runs from before the first window, so the delay is known only modulo one period
    and is unwrapped to the copy nearest each code's estimate. An output edge counts for a
    window when the pad edge that launched it came SETTLE or more after the window began.
    """
    pad_times = np.asarray(pad_times, dtype=float)
    out_times = np.asarray(out_times, dtype=float)
    estimates = np.asarray(estimates, dtype=float)
    if pad_times.ndim != 1 or out_times.ndim != 1 or len(pad_times) < 2 or len(out_times) == 0:
        raise SamplingError("too few pad or output edges")
    for name, values in (("pad edges", pad_times), ("output edges", out_times), ("estimates", estimates)):
        if not np.all(np.isfinite(values)):
            raise SamplingError(f"the {name} hold a value that is not finite")
    if np.any(np.abs(np.diff(pad_times) - period) > 0.1 * period):
        raise SamplingError("the pad edges are not one period apart")
    result = np.empty(len(estimates))
    for index, estimate in enumerate(estimates):
        begin = start + index * window
        end = begin + window
        launched = out_times - estimate
        chosen = out_times[(launched >= begin + settle) & (out_times < end)]
        if len(chosen) == 0:
            raise SamplingError(f"window {index}: no output edge inside it")
        delays = []
        for edge in chosen:
            before = pad_times[pad_times < edge]
            if len(before) == 0:
                raise SamplingError(f"window {index}: an output edge before the first pad edge")
            folded = (edge - before[-1]) % period
            delays.append(folded + period * np.round((estimate - folded) / period))
        delays = np.array(delays)
        if np.ptp(delays) > 0.25 * period:
            raise SamplingError(f"window {index}: delays spread over {np.ptp(delays) * 1e12:.0f} ps")
        result[index] = delays.mean()
    return result


# Receiver runs

def source_points(edge_times, low, high, edge=EDGE):
    """PWL points of padp's source: low from the start, then a step at each of EDGE_TIMES in turn."""
    points = [(0.0, low)]
    level, other = low, high
    for time in edge_times:
        if points[-1][0] >= time:
            raise SamplingError("test edges out of order")
        points.append((time, level))
        points.append((time + edge, other))
        level, other = other, level
    return points


def pad_crossings(time, vdiff, count):
    """Zero crossings at the receiver pads, which must alternate from a rising one."""
    times, directions = measure.crossings(time, vdiff, level=0.0)
    if len(times) != count:
        raise SamplingError(f"{len(times)} pad crossings for {count} test edges")
    expected = np.where(np.arange(count) % 2 == 0, 1, -1)
    if not np.array_equal(directions, expected):
        raise SamplingError("pad crossings do not alternate from a rising one")
    return times
