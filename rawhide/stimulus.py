"""Lane stimulus"""

from dataclasses import dataclass, field

import numpy as np

from rawhide import measure

UI = 500e-12
WORD_BITS = 8
WORD_PERIOD = WORD_BITS * UI

# Eight ones then eight zeros never occur in PRBS7, whose longest runs are seven and six
MARKER = np.array([1] * 8 + [0] * 8, dtype=int)


@dataclass
class Sequence:
    bits: np.ndarray
    marker_start: int
    burst_start: int
    burst_length: int
    prbs_start: int
    prbs_length: int
    marker: np.ndarray = field(default_factory=lambda: MARKER.copy())

    @property
    def words(self):
        return self.bits.reshape(-1, WORD_BITS)


def lane_sequence(idle_words=2, burst_words=4, prbs_periods=1, flush_words=2):
    """Idle zeros, marker, 1010 burst, whole PRBS7 periods, then a 1010 flush, in whole words."""
    idle = np.zeros(idle_words * WORD_BITS, dtype=int)
    burst = np.tile([1, 0], burst_words * WORD_BITS // 2)
    prbs = measure.prbs7(127 * prbs_periods)
    fill = (-len(prbs)) % WORD_BITS
    flush = np.tile([1, 0], (flush_words * WORD_BITS + fill) // 2 + 1)[:flush_words * WORD_BITS + fill]
    bits = np.concatenate([idle, MARKER, burst, prbs, flush]).astype(int)
    if len(bits) % WORD_BITS:
        raise ValueError("sequence is not a whole number of words")
    marker_start = len(idle)
    burst_start = marker_start + len(MARKER)
    prbs_start = burst_start + len(burst)
    return Sequence(bits=bits, marker_start=marker_start, burst_start=burst_start,
                    burst_length=len(burst), prbs_start=prbs_start, prbs_length=len(prbs))


def word_pwl(sequence, bit, launch_edges, vdd, delay=200e-12, edge=50e-12):
    """PWL points for bit BIT of the logic's words as they leave the logic.

    Word k leaves DELAY after launch edge k, which stands for the logic's clock-tree latency and
    clock-to-output time, and is captured by ser8 on edge k + 1.
    """
    words = sequence.words
    if len(launch_edges) < len(words):
        raise ValueError("fewer launch edges than words")
    if np.any(np.diff(launch_edges) <= delay + edge):
        raise ValueError("launch edges closer than the output delay")
    points = [(0.0, 0.0)]
    level = 0
    for index, word in enumerate(words):
        value = int(word[bit])
        if value == level:
            continue
        time = launch_edges[index] + delay
        points.append((time, level * vdd))
        points.append((time + edge, value * vdd))
        level = value
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


@dataclass
class Sweep:
    """A sequence sent while the deskew code steps.

    The marker and the reference bits of SEQUENCE are sent at the starting code. Each later code
    takes effect with the settle words that begin at word STEP_WORD, and its bits FIRST to LAST
    are read, as (step_word, first, last) in SPANS.
    """
    sequence: Sequence
    spans: list


def sweep_sequence(steps, idle_words=2, reference_words=1, settle_words=2, read_words=5):
    """Idle zeros, marker, then PRBS7 to the end: the reference words, settle and read words for
    each of STEPS codes, and one word after the last read word."""
    if steps < 1:
        raise ValueError("a sweep needs at least one code step")
    if min(idle_words, reference_words, settle_words, read_words) < 1:
        raise ValueError("every part of a sweep needs at least one word")
    idle = np.zeros(idle_words * WORD_BITS, dtype=int)
    prbs = measure.prbs7((reference_words + steps * (settle_words + read_words) + 1) * WORD_BITS)
    bits = np.concatenate([idle, MARKER, prbs]).astype(int)
    prbs_start = len(idle) + len(MARKER)
    sequence = Sequence(bits=bits, marker_start=len(idle), burst_start=prbs_start, burst_length=0,
                        prbs_start=prbs_start, prbs_length=reference_words * WORD_BITS)

    # Place each code's settle and read words after the reference
    spans = []
    step_word = prbs_start // WORD_BITS + reference_words
    for _ in range(steps):
        first = (step_word + settle_words) * WORD_BITS
        spans.append((step_word, first, first + read_words * WORD_BITS))
        step_word += settle_words + read_words
    return Sweep(sequence=sequence, spans=spans)
