"""Half-speed, idle and wake figures of the lane"""

import re
from pathlib import Path

import numpy as np

from rawhide import lanecompare, measure, modelparams, stimulus

UI = stimulus.UI
HALF_UI = 2 * UI

# Half-speed marker in line bits
# Doubled PRBS7 holds runs of up to 14 equal line bits, so 16 ones and 16 zeros occur only here.
HALF_MARKER = np.array([1] * 16 + [0] * 16, dtype=int)

# Wake sequence
# The marker comes after the wake, once the lane runs, and gives the place of every bit before it.
WAKE_TAIL_WORDS = 2

# Average the driver's common mode over one ck125 period before the settling test, so that the
# data's ripple on it does not count as unsettled
COMMON_MODE_AVERAGE = 8e-9
COMMON_MODE_STEP = 10e-12

SAMPLE_LINE = re.compile(r"^die B lane (\d+): code (\d+), window (\d+) to (\d+), sample ([01])\b")


class ModeError(ValueError):
    pass


# Half speed

def half_sequence(idle_words=2, burst_bits=16, prbs_periods=1, flush_words=2):
    """Idle, marker, 1010 burst, PRBS7 and 1010 flush at half speed, each bit sent twice.

    The positions are in line bits. Every half-speed bit starts on an even line bit.
    """
    if burst_bits < 2 or burst_bits % 2:
        raise ModeError("the burst needs an even number of bits")
    half_word = stimulus.WORD_BITS // 2
    idle = np.zeros(idle_words * half_word, dtype=int)
    marker = HALF_MARKER[::2]
    burst = np.tile([1, 0], burst_bits // 2)
    prbs = measure.prbs7(127 * prbs_periods)
    body = len(idle) + len(marker) + len(burst) + len(prbs)
    flush_length = flush_words * half_word + (-body) % half_word
    flush = np.tile([1, 0], flush_length // 2 + 1)[:flush_length]
    half_bits = np.concatenate([idle, marker, burst, prbs, flush]).astype(int)
    marker_start = 2 * len(idle)
    burst_start = marker_start + len(HALF_MARKER)
    prbs_start = burst_start + 2 * len(burst)
    return stimulus.Sequence(bits=np.repeat(half_bits, 2), marker_start=marker_start, burst_start=burst_start,
                             burst_length=2 * len(burst), prbs_start=prbs_start, prbs_length=2 * len(prbs),
                             marker=HALF_MARKER.copy())


def read_sample_choice(log_path, lane=0):
    """Code, window and sample choice of one lane from the last lane report of a training log."""
    path = Path(log_path)
    if not path.is_file():
        raise ModeError(f"missing case log {path}")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        match = SAMPLE_LINE.match(line)
        if match and int(match.group(1)) == lane:
            found = tuple(int(value) for value in match.groups()[1:])
    if found is None:
        raise ModeError(f"{path}: no report of lane {lane} with its sample choice")
    return found


def half_reads(decisions, phases, sequence, arrival, first, last):
    """Each slicer's decisions by half-speed bit over line bits FIRST to LAST, as {chain: {bit: level}}.

    A slicer reads every other line bit, so it reads one copy of each half-speed bit.
    """
    if first % 2 or last % 2:
        raise ModeError(f"line bits {first} to {last} do not start and end on half-speed bits")
    reads = {}
    for chain, (times, levels) in decisions.items():
        _, bit, span = lanecompare.placed_bits(chain, times, phases, arrival, first, last)
        mine = {}
        for index, level in zip(bit[span], levels[span]):
            half = int(index) // 2
            if half in mine:
                raise ModeError(f"slicer {chain} reads half-speed bit {half} twice")
            mine[half] = int(level)
        reads[chain] = mine
    return reads


def half_errors(reads, sequence, first, last):
    """Errors of each slicer over half-speed bits FIRST to LAST, an unread or unsettled bit counting."""
    half_bits = sequence.bits[::2]
    if not 0 <= first < last <= half_bits.size:
        raise ModeError(f"half-speed bits {first} to {last} do not lie in the {half_bits.size} sent")
    errors = {}
    for chain, mine in reads.items():
        errors[chain] = sum(1 for index in range(first, last) if mine.get(index, -1) != half_bits[index])
    return errors


def sample_offsets(phases, instants, centre):
    """Each slicer's sample against the centre of the half-speed eye, in s, wrapped to one half-speed UI.

    PHASES holds (phase, parity) of each slicer's clock edge against its line bit, INSTANTS each
    slicer's sampling instant, and CENTRE the eye centre after the start of a half-speed bit.
    """
    offsets = {}
    for chain, (phase, parity) in phases.items():
        if chain not in instants:
            raise ModeError(f"no sampling instant for slicer {chain}")
        sample = parity * UI + phase - instants[chain]
        offsets[chain] = float((sample - centre + UI) % HALF_UI - UI)
    return offsets


def kept_chain(offsets):
    """Slicer whose sample lies nearer the centre of the half-speed eye."""
    if not offsets:
        raise ModeError("no slicer to choose")
    return min(sorted(offsets), key=lambda chain: abs(offsets[chain]))


# Idle

def supply_currents(time, wave, names, start, stop):
    """Mean current drawn from each named supply over [START, STOP), in A."""
    time = lanecompare.finite_trace("time", time)
    if not time[0] <= start < stop <= time[-1]:
        raise ModeError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    currents = {}
    for name in names:
        current = lanecompare.wave_trace(wave, f"i(vsup_{name})")
        charge = measure.energy_breakdown(time, {name: -current}, start, stop)[name]
        currents[name] = charge / (stop - start)
    return currents


# Wake

def wake_sequence(enable, edges, settle, idle_words=2, reference_periods=1, flush_words=2):
    """PRBS7 from before the wake at ENABLE until SETTLE after it, then idle, marker, one PRBS7
    period and a 1010 flush, in whole words launched on EDGES."""
    if settle <= 0:
        raise ModeError("the wake needs a settling span")
    end = enable + settle
    wake_words = int(np.searchsorted(edges, end)) + 1
    if wake_words >= len(edges):
        raise ModeError("too few word clock edges for the wake")
    prbs = measure.prbs7(wake_words * stimulus.WORD_BITS)
    idle = np.zeros(idle_words * stimulus.WORD_BITS, dtype=int)
    reference = measure.prbs7(127 * reference_periods)
    fill = (-len(reference)) % stimulus.WORD_BITS
    flush = np.tile([1, 0], (flush_words * stimulus.WORD_BITS + fill) // 2 + 1)[:flush_words * stimulus.WORD_BITS + fill]
    bits = np.concatenate([prbs, idle, stimulus.MARKER, reference, flush]).astype(int)
    marker_start = len(prbs) + len(idle)
    prbs_start = marker_start + len(stimulus.MARKER)
    return stimulus.Sequence(bits=bits, marker_start=marker_start, burst_start=prbs_start, burst_length=0,
                             prbs_start=prbs_start, prbs_length=len(reference))


def placed_decisions(decisions, phases, arrival, last):
    """Every decision placed on the bit of its slicer's parity nearest to it, sorted by time.

    Returns times, bits and levels of the decisions that fall on sent bits 0 to LAST.
    """
    times, bits, levels = [], [], []
    for chain, (edges, reads) in decisions.items():
        if chain not in phases:
            raise ModeError(f"slicer {chain} has no phase")
        phase, parity = phases[chain]
        place = (edges - arrival - phase) / UI
        bit = parity + 2 * np.round((place - parity) / 2).astype(int)
        keep = (bit >= 0) & (bit < last)
        times.append(edges[keep])
        bits.append(bit[keep])
        levels.append(reads[keep])
    times, bits, levels = (np.concatenate(parts) for parts in (times, bits, levels))
    order = np.argsort(times, kind="stable")
    return times[order], bits[order], levels[order]


def error_free_from(times, bits, levels, sent):
    """First decision of the last run of right decisions, each on the bit after the one before.

    Returns its time and the count of bits read from it to the end. A wrong or unsettled decision,
    a bit read twice and a bit skipped all end a run.
    """
    times = np.asarray(times, dtype=float)
    bits = np.asarray(bits, dtype=int)
    levels = np.asarray(levels, dtype=int)
    if times.size == 0 or not times.size == bits.size == levels.size:
        raise ModeError("no decisions, or traces of unequal length")
    right = levels == np.asarray(sent)[bits]
    in_step = np.concatenate([[True], np.diff(bits) == 1])
    broken = np.flatnonzero(~right | ~in_step)
    if broken.size and broken[-1] == times.size - 1 and not right[-1]:
        raise ModeError(f"the last decision (bit {bits[-1]}) is wrong, the data never runs free of errors")
    start = 0
    if broken.size:
        start = int(broken[-1]) + (0 if right[broken[-1]] else 1)
    return float(times[start]), int(times.size - start)


def smoothed_common_mode(time, common, span=COMMON_MODE_AVERAGE, step=COMMON_MODE_STEP):
    """Common mode on a uniform grid, averaged over the SPAN before each point."""
    grid, values = measure.uniform(time, common, step)
    count = int(round(span / step))
    if count < 1 or values.size <= count:
        raise ModeError(f"the run is shorter than the {span * 1e9:g} ns average")
    sums = np.concatenate([[0.0], np.cumsum(values)])
    averaged = (sums[count:] - sums[:-count]) / count
    return grid[count - 1:], averaged


def common_mode_settling(time, common, enable, tolerance=modelparams.WAKE_TOLERANCE, final_span=modelparams.WAKE_FINAL):
    """Time after ENABLE from which the averaged common mode stays within TOLERANCE of its final mean,
    and that final mean."""
    grid, averaged = smoothed_common_mode(time, common)
    settle = modelparams.settle_time(grid, averaged, tolerance, final_span=final_span, start=enable)
    final = float(np.mean(averaged[grid >= grid[-1] - final_span]))
    return settle, final
