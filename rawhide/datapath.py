"""Sampling plan of the receiver"""

import numpy as np

from rawhide import clockpath, lanedeck, measure, spice

# Sampling instant runs
SWING = 0.15
EDGE = 60e-12
READ = 800e-12
SETTLE = 2.5e-9
CLOCK_RUN = 9e-9

# Search span of each test edge, as clock edge less source edge
# The four test edges sit half a UI or more apart, so the span must stay well inside
# 250 ps on the late side to keep them in order.
EARLY = 200e-12
LATE = -100e-12

# Largest move of a slicer clock edge between runs
# The slicer's clock pin load depends on the data it holds, so its edges move by a few ps with
# the test edges. Each instant is taken from the run's own clock edge, and the move only shifts
# where the bisection places the next test edge.
CLOCK_MOVE = 10e-12

# Test edges in time order, each with the slicer that it is placed against
TESTS = (("e", "rise"), ("o", "fall"), ("o", "rise"), ("e", "fall"))

# Clock path runs
PERIOD = 1e-9
PATH_SETTLE = 0.3e-9
FINE_MARGIN = 1.2e-9
FORWARDED_START = 10e-9


class SamplingError(spice.SpiceError):
    pass


# Clock path

def fine_window(estimates):
    """Code window of a fine run: the settling, the longest estimated delay and 1.2 periods."""
    longest = float(np.max(estimates))
    return float(np.ceil((longest + PATH_SETTLE + FINE_MARGIN) / 0.5e-9 - 1e-9) * 0.5e-9)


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


def clock_path(corner, workdir, codes, estimates, netlist_text=None):
    """Delay from the forwarded clock's pad edges to each slicer clock pin at every code of CODES.

    The forwarded clock is sent through its own ser8, txdrv and channel. ESTIMATES holds the
    estimated delays of the even and the odd chain at every code, which unwrap the measured
    delays. Returns the delays of both chains, their mean 20 to 80 % rise times and the CPU
    seconds.
    """
    vdd = corner.vdd
    codes = list(codes)
    if estimates is None or any(len(chain) != len(codes) for chain in estimates):
        raise SamplingError("a fine clock path run needs an estimate of both chains at every code")
    start, window = FORWARDED_START, fine_window(np.concatenate(estimates))
    deck, stop = lanedeck.clock_path_deck(corner, codes, start, window, netlist_text)
    _, cpu, _ = spice.run_deck(deck, workdir, "clockpath")
    wave = spice.read_raw(workdir / "clockpath.raw")
    time = wave["time"]
    pad = wave["v(frxp)"] - wave["v(frxn)"]
    level = vdd / 2
    first = start - 2e-9
    pad_rise = clockpath.crossings(time, pad, 0.0, True)
    pad_fall = clockpath.crossings(time, pad, 0.0, False)
    out_e = clockpath.crossings(time, wave["v(clke)"], level, True)
    out_o = clockpath.crossings(time, wave["v(clko)"], level, True)
    pad_rise, pad_fall = pad_rise[pad_rise > first], pad_fall[pad_fall > first]
    out_e, out_o = out_e[out_e > first], out_o[out_o > first]
    delay_e = folded_delays(pad_rise, out_e, start, window, estimates[0])
    delay_o = folded_delays(pad_fall, out_o, start, window, estimates[1])
    rise = [clock_rise_time(time, wave[f"v(clk{name})"], vdd, start=start) for name in ("e", "o")]
    return delay_e, delay_o, rise, cpu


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


def instant_deck(corner, edge_times, stop, code, netlist_text=None):
    """Receiver and both slicers, clocked through the deskew line at CODE and loaded as in the lane."""
    vdd = corner.vdd
    low, high = 0.6 - SWING, 0.6 + SWING
    points_p = source_points(edge_times, low, high)
    points_n = [(t, 1.2 - v) for t, v in points_p]
    code_bits = " ".join("one" if (code >> bit) & 1 else "zero" for bit in range(lanedeck.CODE_BITS))
    return f"""* rawhide-bond receiver sampling instants at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}
{lanedeck.clock_sources(vdd)}

* slicer clocks through the deskew line at code {code}
xckp ckp ck1g vdd_bench 0 sg13g2_buf_4
xckn ckn ck1gb vdd_bench 0 sg13g2_buf_4
xdeskew ckp ckn {code_bits} en clke clko vdd_deskew 0 deskew

{lanedeck.driven_receiver(points_p, points_n)}
.tran 5p {stop:.5e} 0 20p
.control
{lanedeck.POWER_UP}
run
write instants.raw
.endc
.end
"""


def clock_edges(time, wave, vdd, start=SETTLE):
    """Rising edges of both slicer clocks that the four test edges are placed against."""
    rising = {}
    for name in ("e", "o"):
        times, directions = measure.crossings(time, wave[f"v(clk{name})"], level=vdd / 2, start=start)
        rising[name] = times[directions > 0]
    if len(rising["e"]) < 3 or len(rising["o"]) < 2:
        raise SamplingError("the slicer clocks do not run")
    first_e = rising["e"][0]
    later_o = rising["o"][rising["o"] > first_e]
    if len(later_o) < 2:
        raise SamplingError("no odd clock edge after the first even one")
    first_o, second_o = later_o[0], later_o[1]
    last_e = rising["e"][rising["e"] > second_o]
    if len(last_e) == 0:
        raise SamplingError("no even clock edge after the second odd one")
    return np.array([first_e, first_o, second_o, last_e[0]])


def decisions(time, wave, vdd, edges):
    """Decision of the tested slicer at each clock edge: 1, 0, or -1 while still open."""
    result = []
    for (name, _), edge in zip(TESTS, edges):
        at = edge + READ
        if at > time[-1]:
            raise SamplingError("the run ends before the last decision")
        difference = np.interp(at, time, wave[f"v(q{name})"]) - np.interp(at, time, wave[f"v(q{name}_b)"])
        result.append(1 if difference > 0.5 * vdd else 0 if difference < -0.5 * vdd else -1)
    return result


def pad_crossings(time, vdiff, count):
    """Zero crossings at the receiver pads, which must alternate from a rising one."""
    times, directions = measure.crossings(time, vdiff, level=0.0)
    if len(times) != count:
        raise SamplingError(f"{len(times)} pad crossings for {count} test edges")
    expected = np.where(np.arange(count) % 2 == 0, 1, -1)
    if not np.array_equal(directions, expected):
        raise SamplingError("pad crossings do not alternate from a rising one")
    return times


def seen(tests, values):
    """Whether each tested slicer took the new bit of its test edge."""
    return [value == (1 if direction == "rise" else 0) for (_, direction), value in zip(tests, values)]


def _run(corner, workdir, edge_times, stop, code, netlist_text):
    _, cpu, _ = spice.run_deck(instant_deck(corner, edge_times, stop, code, netlist_text), workdir, "instants")
    wave = spice.read_raw(workdir / "instants.raw")
    return wave, cpu


def sampling_instants(corner, workdir, code, netlist_text=None, steps=8, log=print):
    """Clock edge less pad crossing at which each slicer just takes a rising and a falling edge.

    The slicer clocks come through the deskew line at CODE, so that their edges have the lane's
    shape. All four test edges are searched in the same runs by bisection. Returns a dict keyed by
    (slicer, direction) with the instant in seconds, the clock edge's 20 to 80 % rise time of
    each slicer, and the CPU seconds.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd

    # Find the clock edges with the data held low
    wave, cpu_total = _run(corner, workdir, [], CLOCK_RUN, code, netlist_text)
    edges = clock_edges(wave["time"], wave, vdd)
    stop = edges[-1] + READ + 100e-12
    rise_times = {name: clock_rise_time(wave["time"], wave[f"v(clk{name})"], vdd) for name in ("e", "o")}
    log(f"instants: clock edges at {', '.join(f'{t * 1e9:.3f}' for t in edges)} ns")

    # Bisect every test edge at once, keeping the latest step still seen
    early = np.full(len(TESTS), EARLY)
    late = np.full(len(TESTS), LATE)
    found = [None] * len(TESTS)
    for _ in range(steps):
        offsets = 0.5 * (early + late)
        wave, cpu = _run(corner, workdir, list(edges - offsets), stop, code, netlist_text)
        cpu_total += cpu
        time = wave["time"]
        run_edges = clock_edges(time, wave, vdd)
        moved = np.max(np.abs(run_edges - edges))
        if moved > CLOCK_MOVE:
            raise SamplingError(f"the clock edges moved with the data by {moved * 1e12:.1f} ps")
        crossings = pad_crossings(time, wave["v(rxp)"] - wave["v(rxn)"], len(TESTS))
        flags = seen(TESTS, decisions(time, wave, vdd, run_edges))
        for index, flag in enumerate(flags):
            if flag:
                early[index] = offsets[index]
                found[index] = run_edges[index] - crossings[index]
            else:
                late[index] = offsets[index]

    # Fail a search that never changed its answer, because its flip lies outside the span
    never_seen = [f"{name} {direction}" for (name, direction), value in zip(TESTS, found) if value is None]
    if never_seen:
        raise SamplingError("slicer never took the step: " + ", ".join(never_seen))
    never_missed = [f"{name} {direction}" for (name, direction), value in zip(TESTS, late) if value == LATE]
    if never_missed:
        raise SamplingError("slicer took every step: " + ", ".join(never_missed))
    result = {test: float(value) for test, value in zip(TESTS, found)}
    return result, rise_times, cpu_total


def clock_rise_time(time, wave, vdd, start=SETTLE):
    """Mean 20 to 80 % rise time of a clock after START."""
    low_times, low_directions = measure.crossings(time, wave, level=0.2 * vdd, start=start)
    high_times, high_directions = measure.crossings(time, wave, level=0.8 * vdd, start=start)
    low_times = low_times[low_directions > 0]
    high_times = high_times[high_directions > 0]
    if len(low_times) == 0 or len(high_times) == 0:
        raise SamplingError("the clock never rises")
    high_times = high_times[high_times > low_times[0]]
    count = min(len(low_times), len(high_times))
    rise = high_times[:count] - low_times[:count]
    if count == 0 or np.any(rise <= 0) or np.any(rise > 250e-12):
        raise SamplingError("clock rise times out of order")
    return float(rise.mean())
