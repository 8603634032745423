"""Lane stimulus"""

from dataclasses import dataclass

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


def edge_sequence(idle_words=2, prbs_bits=64, flush_words=1):
    """Idle zeros, marker, the first PRBS_BITS of PRBS7, then a 1010 flush, in whole words.

    With the same idle as lane_sequence(), its marker is sent with that sequence's marker. It
    has no 1010 burst, so the burst is empty and starts where the PRBS does.
    """
    idle = np.zeros(idle_words * WORD_BITS, dtype=int)
    prbs = measure.prbs7(prbs_bits)
    fill = (-(len(idle) + len(MARKER) + len(prbs))) % WORD_BITS
    flush = np.resize([1, 0], flush_words * WORD_BITS + fill)
    bits = np.concatenate([idle, MARKER, prbs, flush]).astype(int)
    prbs_start = len(idle) + len(MARKER)
    return Sequence(bits=bits, marker_start=len(idle), burst_start=prbs_start, burst_length=0,
                    prbs_start=prbs_start, prbs_length=len(prbs))
