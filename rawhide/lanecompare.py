"""Lane model against the transistor lane"""

import numpy as np

from rawhide import datapath, lanemeasure, measure, modelparams, stimulus

UI = stimulus.UI
GRID = 1e-12

# Window-edge runs lie this many codes outside and inside each edge of the trained window
EDGE_DISTANCE = 2

# A code's samples count as settled when each slicer's clock edges over its read bits lie within
# this spread of one another, about two codes of the line
SETTLED_SPREAD = 25e-12

# Bits of a run of this length or longer give the settled levels of a swing
SETTLED_RUN = 4

# Take the forwarded clock's pad edges from this long before the eye's span, so that the slicer
# clock edges at its start, about 2.7 ns behind their pad edges, find the edges that launched them
PAD_LEAD = 3e-9


class CompareError(ValueError):
    pass


def log(message):
    print(message, flush=True)


def finite_trace(name, values):
    """One-dimensional, non-empty and finite trace, or CompareError."""
    if values is None:
        raise CompareError(f"trace {name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise CompareError(f"trace {name} holds {array.size} points, at least two are needed")
    bad = np.count_nonzero(~np.isfinite(array))
    if bad:
        raise CompareError(f"trace {name} holds {bad} values that are not finite")
    return array


def wave_trace(wave, name):
    """Trace NAME of a raw file's waveforms, checked as finite_trace does."""
    if name not in wave:
        raise CompareError(f"the waveform has no trace {name}")
    return finite_trace(name, wave[name])


def finite_number(name, value):
    numeric = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
    if not numeric or not np.isfinite(value):
        raise CompareError(f"{name} is not a finite number: {value!r}")
    return float(value)


# Pad waveform

def rx_arrival(time, rx_diff, sequence, capture):
    """Time at which bit 0 of the sequence would arrive at the receiver pads.

    The marker's first rising crossing after its word's capture edge is the arrival of its first
    bit, since only zeros come before it.
    """
    time = finite_trace("time", time)
    rx_diff = finite_trace("rx_diff", rx_diff)
    if time.size != rx_diff.size:
        raise CompareError(f"rx_diff has {rx_diff.size} points for {time.size} time points")
    times, directions = measure.crossings(time, rx_diff, level=0.0, start=capture)
    rising = times[directions > 0]
    if rising.size == 0:
        raise CompareError("no marker edge at the receiver pads")
    return float(rising[0]) - sequence.marker_start * UI


def settled_swing(time, volts, bits, start):
    """Settled one less settled zero of VOLTS, bit k of BITS starting at START + k UI.

    Each level is the mean over runs of SETTLED_RUN or more equal bits, read in the middle of the
    run's last bit.
    """
    bits = np.asarray(bits, dtype=int)
    levels = measure.settled_levels(time, volts, bits, start, UI, min_run=SETTLED_RUN, at=0.5)
    boundaries = np.flatnonzero(np.diff(bits)) + 1
    runs = [run for run in np.split(bits, boundaries) if run.size >= SETTLED_RUN]
    values = np.array([run[0] for run in runs])
    if levels.size != values.size:
        raise CompareError(f"{levels.size} settled levels for {values.size} runs")
    if np.all(values == 1) or np.all(values == 0):
        raise CompareError(f"the runs of {SETTLED_RUN} or more bits are all {values[0]}s, both levels are needed")
    swing = float(levels[values == 1].mean() - levels[values == 0].mean())
    if swing <= 0:
        raise CompareError(f"the settled one lies {-swing * 1e3:.1f} mV below the settled zero")
    return swing


def wave_rms_pct(model_time, model_volts, lane_time, lane_volts, bits, first, last, arrival):
    """RMS difference of the model's pad waveform from the lane's over bits FIRST to LAST.

    Bit k of the model crosses at k UI, and bit k of the lane arrives at ARRIVAL + k UI, so the
    two are aligned by what was sent. The result is in percent of the lane's settled swing over
    the same bits, with the RMS difference and the swing in volts.
    """
    model_time = finite_trace("model time", model_time)
    model_volts = finite_trace("model waveform", model_volts)
    lane_time = finite_trace("lane time", lane_time)
    lane_volts = finite_trace("lane waveform", lane_volts)
    arrival = finite_number("arrival", arrival)
    for name, time, volts in (("model", model_time, model_volts), ("lane", lane_time, lane_volts)):
        if time.size != volts.size:
            raise CompareError(f"{name} waveform has {volts.size} points for {time.size} time points")
        if np.any(np.diff(time) < 0):
            raise CompareError(f"{name} time runs backwards")
    if not 0 <= first < last <= len(bits):
        raise CompareError(f"bits {first} to {last} do not lie in the {len(bits)} bits sent")

    # Sample both on one grid of the model's time
    grid = first * UI + GRID * np.arange(int(round((last - first) * UI / GRID)))
    if grid[0] < model_time[0] or grid[-1] > model_time[-1]:
        raise CompareError(f"the model waveform covers {model_time[0]:.4e} to {model_time[-1]:.4e} s, "
                           f"bits {first} to {last} need {grid[0]:.4e} to {grid[-1]:.4e} s")
    if grid[0] + arrival < lane_time[0] or grid[-1] + arrival > lane_time[-1]:
        raise CompareError(f"the lane waveform does not cover bits {first} to {last}")
    model = np.interp(grid, model_time, model_volts)
    lane = np.interp(grid + arrival, lane_time, lane_volts)

    rms = float(np.sqrt(np.mean((model - lane) ** 2)))
    swing = settled_swing(lane_time, lane_volts, bits[first:last], arrival + first * UI)
    return 100 * rms / swing, rms, swing


def eye_height_error_pct(model_height, lane_height):
    """Model's eye height against the lane's, in percent of the lane's."""
    model_height = finite_number("model eye height", model_height)
    lane_height = finite_number("lane eye height", lane_height)
    if lane_height <= 0:
        raise CompareError(f"the lane's eye is closed ({lane_height * 1e3:.1f} mV), no height to compare with")
    return 100 * abs(model_height - lane_height) / lane_height


# Lane run against the model

def stream_figures(words, slicer_bits, sequence):
    """Errors and settled bits compared, of the demultiplexer's words and of the slicers' bits."""
    errors, compared = lanemeasure.compare_stream("demultiplexer", words, sequence)
    slicer_errors, slicer_compared = lanemeasure.compare_stream("slicers", slicer_bits, sequence)
    return {"errors": errors, "bits": compared, "slicer_errors": slicer_errors, "slicer_bits": slicer_compared}


def receiver_eye(time, rx_diff, sequence, origin, capture):
    """Eye of the PRBS at the receiver pads, and where the lane's bits arrive there.

    ORIGIN is the start of bit 0 at the transmitter pads. Returns the figures and a record of
    the arrival of bit 0, the channel delay, the eye and the span that the clock figures read,
    from the PRBS's second bit to its end.
    """
    origin = finite_number("origin", origin)
    arrival = rx_arrival(time, rx_diff, sequence, capture)
    prbs_arrival = arrival + sequence.prbs_start * UI
    prbs = sequence.bits[sequence.prbs_start:sequence.prbs_start + sequence.prbs_length]
    eye = measure.eye(time, rx_diff, prbs, prbs_arrival, UI)
    lane = {"arrival": arrival, "delay": arrival - origin, "eye": eye, "start": prbs_arrival + UI,
            "stop": prbs_arrival + sequence.prbs_length * UI}
    figures = {
        "channel_delay_ps": lane["delay"] * 1e12,
        "eye_height_mv": eye["height_v"] * 1e3,
        "eye_width_ui": eye["width_s"] / UI,
        "eye_one_mv": eye["one_v"] * 1e3,
        "eye_zero_mv": eye["zero_v"] * 1e3,
    }
    return figures, lane


def eye_width_error_pct(model_width, lane_width):
    """Model's eye width against the transistor lane's, in percent of the lane's."""
    model_width = finite_number("model eye width", model_width)
    lane_width = finite_number("lane eye width", lane_width)
    if lane_width <= 0 or model_width < 0:
        raise CompareError(f"eye widths {model_width:g} (model) and {lane_width:g} (lane) cannot be compared")
    return 100 * abs(model_width - lane_width) / lane_width


def model_figures(model_time, model_volts, model_eye, time, rx_diff, lane, sequence):
    """The model's eye and pad waveform against the lane's, over the burst and the PRBS.

    Returns the figures and the RMS difference and settled swing in volts.
    """
    first, last = sequence.burst_start, sequence.prbs_start + sequence.prbs_length
    rms_pct, rms, swing = wave_rms_pct(model_time, model_volts, time, rx_diff, sequence.bits, first, last,
                                       lane["arrival"])
    figures = {
        "eye_width_error_pct": eye_width_error_pct(model_eye["width_s"], lane["eye"]["width_s"]),
        "model_eye_height_error_pct": eye_height_error_pct(model_eye["height_v"], lane["eye"]["height_v"]),
        "model_wave_rms_pct": rms_pct,
    }
    return figures, rms, swing


def clock_placement(time, forwarded, clocks, vdd, lane, model):
    """Eye centre against the forwarded clock, and each slicer's clock path and sample against the eye.

    CLOCKS holds the slicer clock traces by chain and MODEL the model's clock path and instant of
    each chain in s. The even chain is timed from the rising pad crossings and the odd one from the
    falling ones. A sample is the clock edge less the model's instant. Returns the figures in ps and
    each chain's clock path, its error against the model's and its sample's offset from the bit's
    middle, in s.
    """
    forwarded = finite_trace("forwarded clock", forwarded)
    eye, start, stop = lane["eye"], lane["start"], lane["stop"]
    pad_times, pad_directions = measure.crossings(time, forwarded, level=0.0, start=start - PAD_LEAD, stop=stop)
    if pad_times.size == 0:
        raise CompareError("the forwarded clock does not cross at the receiver pads in the eye's span")
    skew = float(np.mean((eye["centre_s"] - pad_times) % UI - UI / 2))
    figures = {"eye_centre_skew_ps": skew * 1e12}
    chains = {}
    for chain, direction in (("e", 1), ("o", -1)):
        clock = finite_trace(f"clk{chain}", clocks[chain])
        clock_times, directions = measure.crossings(time, clock, level=vdd / 2, start=start, stop=stop)
        rising = clock_times[directions > 0]
        if rising.size == 0:
            raise CompareError(f"clk{chain} does not run in the eye's span")
        instant = finite_number(f"model instant {chain}", model[chain]["instant"])
        estimate = finite_number(f"model clock path {chain}", model[chain]["clock"])
        offset = float(np.mean((rising - instant - eye["centre_s"] + UI / 2) % UI - UI / 2))
        try:
            path = datapath.folded_delays(pad_times[pad_directions == direction], rising, start, stop - start,
                                          [estimate], settle=0.0)[0]
        except datapath.SamplingError as error:
            raise CompareError(f"clk{chain}: {error}") from error
        chains[chain] = {"clock_path": float(path), "error": estimate - float(path), "offset": offset}
        figures[f"lane_clock_path_{chain}_ps"] = path * 1e12
        figures[f"clock_path_model_error_{chain}_ps"] = (estimate - path) * 1e12
        figures[f"sample_offset_{chain}_ps"] = offset * 1e12
    return figures, chains


# Window edges

def edge_codes(low, high, codes=modelparams.CODES):
    """Codes of the window-edge runs as (code, edge, outside), outside runs expecting errors.

    An edge whose outside code would leave the code range has no outside run.
    """
    if not 0 <= low <= high < codes:
        raise CompareError(f"window {low} to {high} does not lie in 0 to {codes - 1}")
    plan = []
    for edge, step in (("low", -1), ("high", 1)):
        at = low if edge == "low" else high
        for outside in (True, False):
            code = at + step * EDGE_DISTANCE * (1 if outside else -1)
            if not 0 <= code < codes:
                log(f"window edges: the {edge} edge at code {at} has no code {code}, "
                    f"that run is left out")
                continue
            plan.append((code, edge, outside))
    return plan


def slicer_decisions(time, wave, vdd):
    """Clock edge times and read levels of each slicer, as {chain: (times, levels)}."""
    decisions = {}
    for chain in "eo":
        clock = wave_trace(wave, f"v(clk{chain})")
        output = wave_trace(wave, f"v(q{chain})")
        edges, directions = measure.crossings(time, clock, level=vdd / 2)
        edges = edges[(directions > 0) & (edges + lanemeasure.SLICER_READ_DELAY < time[-1])]
        if edges.size == 0:
            raise CompareError(f"clk{chain} has no rising edge inside the data")
        reads = lanemeasure.sample_levels(time, output, edges + lanemeasure.SLICER_READ_DELAY, vdd)
        decisions[chain] = (edges, reads)
    return decisions


def read_phases(decisions, sequence, arrival):
    """Each slicer's clock edge against the start of the bit that it reads, in a run on the window.

    The marker gives the bit of every decision. A slicer reads every other bit, so each is
    returned as (phase, parity): its clock edges lie PHASE after the arrival of the bits of that
    parity.
    """
    chains = sorted(decisions)
    times = np.concatenate([decisions[chain][0] for chain in chains])
    levels = np.concatenate([decisions[chain][1] for chain in chains])
    owner = np.concatenate([np.full(decisions[chain][0].size, index) for index, chain in enumerate(chains)])
    order = np.argsort(times, kind="stable")
    latency = lanemeasure.find_latency(levels[order], sequence)
    bit = np.empty(times.size, dtype=int)
    bit[order] = np.arange(times.size) - latency

    # Fit each slicer over the bits from the marker on
    first = sequence.marker_start
    last = sequence.prbs_start + sequence.prbs_length
    phases = {}
    for index, chain in enumerate(chains):
        mine = (owner == index) & (bit >= first) & (bit < last)
        if np.count_nonzero(mine) < 8:
            raise CompareError(f"slicer {chain} reads {np.count_nonzero(mine)} of the sent bits")
        parity = np.unique(bit[mine] % 2)
        if parity.size != 1:
            raise CompareError(f"slicer {chain} reads bits of both parities, a clock edge is missing")
        phase = times[mine] - arrival - bit[mine] * UI
        if np.ptp(phase) > UI / 4:
            raise CompareError(f"slicer {chain}'s edges spread by {np.ptp(phase) * 1e12:.1f} ps against the bits")
        phases[chain] = (float(np.median(phase)), int(parity[0]))
    return phases


def placed_bits(chain, times, phases, arrival, first, last):
    """Place of each clock edge in UI from the run on the window, the bit of the slicer's parity
    nearest to it, and which of them lie in sent bits FIRST to LAST."""
    if chain not in phases:
        raise CompareError(f"slicer {chain} has no phase on the window")
    phase, parity = phases[chain]
    place = (times - arrival - phase) / UI
    bit = parity + 2 * np.round((place - parity) / 2).astype(int)
    span = (bit >= first) & (bit < last)
    if np.count_nonzero(span) < 2:
        raise CompareError(f"slicer {chain} reads {np.count_nonzero(span)} of bits {first} to {last}")
    return place, bit, span


def window_errors(decisions, phases, sequence, arrival, first, last):
    """Errors and settled bits over sent bits FIRST to LAST, each read as on the window.

    Each decision is given the bit of the slicer's parity nearest to its place in the run on the
    window, so a sample that has moved into a neighbouring bit reads that bit as an error. The
    scheme follows a move of up to one UI. A sent bit that no decision reads counts as an error.
    Returns errors, settled bits and the move of each slicer's sample in seconds.
    """
    reads = {}
    moves = {}
    for chain, (times, levels) in decisions.items():
        place, bit, span = placed_bits(chain, times, phases, arrival, first, last)
        moves[chain] = float(np.median(place[span] - bit[span]) * UI)
        if abs(moves[chain]) > 0.9 * UI:
            raise CompareError(f"slicer {chain}'s sample moved {moves[chain] * 1e12:.0f} ps, "
                               f"more than the reading can follow")
        for index, level in zip(bit[span], levels[span]):
            if index in reads:
                raise CompareError(f"bit {index} is read twice")
            reads[int(index)] = int(level)

    errors = 0
    settled = 0
    for index in range(first, last):
        level = reads.get(index, -1)
        if level >= 0:
            settled += 1
        if level != sequence.bits[index]:
            errors += 1
    return errors, settled, moves


def decisions_before(decisions, stop):
    """Decisions of each slicer whose clock edge comes before STOP."""
    stop = finite_number("stop", stop)
    kept = {}
    for chain, (times, levels) in decisions.items():
        early = times < stop
        if not np.any(early):
            raise CompareError(f"slicer {chain} makes no decision before {stop * 1e9:.3f} ns")
        kept[chain] = (times[early], levels[early])
    return kept


def sample_spread(decisions, phases, arrival, first, last):
    """Spread of each slicer's clock edges against their bits over sent bits FIRST to LAST, in s.

    Each edge is placed as window_errors places it, so a clock path that still moves after a
    code step shows as a spread.
    """
    spreads = {}
    for chain, (times, _) in decisions.items():
        place, bit, span = placed_bits(chain, times, phases, arrival, first, last)
        spreads[chain] = float(np.ptp(place[span] - bit[span]) * UI)
    return spreads


def window_edge_misses(results):
    """Runs that disagree with the model's window: an outside run without errors or an inside
    run with errors. RESULTS holds (code, outside, errors)."""
    misses = 0
    for code, outside, errors in results:
        if isinstance(errors, bool) or not isinstance(errors, (int, np.integer)) or errors < 0:
            raise CompareError(f"code {code}: error count {errors!r} is not a count")
        if bool(outside) == (errors == 0):
            misses += 1
    return misses
