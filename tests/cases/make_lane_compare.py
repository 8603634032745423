#!/usr/bin/env python3
# Synthetic lane run and model pad waveform for the lane bench's comparison tests

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from rawhide import lanedeck, stimulus  # noqa: E402

GENERATOR = "tests/cases/make_lane_compare.py"
UI = stimulus.UI
VDD = 1.2
STEP = 2e-12
STOP = 110e-9
RAMP = 100e-12

# Transmitter pads
# Bit 0 starts at ORIGIN. The ones settle at +160 mV and the zeros at -140 mV, so every rising
# crossing comes 3.33 ps early and every falling one 3.33 ps late, and the common mode sits 10 mV
# above 0.6 V over the ones and 5 mV below it over the zeros.
ORIGIN = 3.0e-9
TX_ONE = 0.16
TX_ZERO = -0.14
CM_ONE = 0.61
CM_ZERO = 0.595

# Supply currents
# Every block draws its own constant current, and txdrv draws 5 mA over the PRBS at the
# transmitter pads and 3 mA elsewhere.
CURRENTS = {name: 1e-3 * (index + 1) for index, name in enumerate(lanedeck.BLOCK_SUPPLIES)}
TXDRV_PRBS = 5e-3
TXDRV_OTHER = 3e-3

# Receiver pads
# Bit 0 starts CHANNEL after ORIGIN. The lane settles at plus and minus 110 mV, its rising
# crossings come EDGE_SHIFT late and its falling ones EDGE_SHIFT early. The model settles at plus
# and minus 100 mV and crosses on the bit boundaries.
CHANNEL = 0.4e-9
EDGE_SHIFT = 24e-12
LANE_LEVEL = 0.11
MODEL_LEVEL = 0.1
MODEL_FIRST_PS = -300

# Forwarded clock at the receiver pads and slicer clocks
# The pad clock rises at FORWARDED_PHASE + k ns. clke rises CLOCK_PATH_E after each rising pad
# crossing and clko CLOCK_PATH_O after each falling one.
FORWARDED_PHASE = 0.36e-9
CLOCK_PATH_E = 2.734e-9
CLOCK_PATH_O = 2.792e-9
CLOCK_RAMP = 40e-12


def time_axis():
    return STEP * np.arange(int(round(STOP / STEP)) + 1)


def nrz(time, bits, start, one, zero, ramp=RAMP, rise_shift=0.0, fall_shift=0.0):
    """Bit k from START + k UI, zeros before, ramps of RAMP centred on each boundary, rising ones RISE_SHIFT late
    and falling ones FALL_SHIFT early."""
    knot_times = [time[0]]
    knot_values = [zero]
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            edge = start + index * UI + (rise_shift if bit else -fall_shift)
            knot_times += [edge - ramp / 2, edge + ramp / 2]
            knot_values += [knot_values[-1], one if bit else zero]
            previous = bit
    knot_times.append(time[-1] + 1.0)
    knot_values.append(knot_values[-1])
    return np.interp(time, knot_times, knot_values)


def lane_volts(time):
    bits = stimulus.lane_sequence().bits
    return nrz(time, bits, ORIGIN + CHANNEL, LANE_LEVEL, -LANE_LEVEL, rise_shift=EDGE_SHIFT, fall_shift=EDGE_SHIFT)


def model_volts(time):
    bits = stimulus.lane_sequence().bits
    return nrz(time, bits, 0.0, MODEL_LEVEL, -MODEL_LEVEL)


def clock(time, rises, high=0.5e-9):
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / CLOCK_RAMP + 0.5, 0, 1)
        wave -= np.clip((time - rise - high) / CLOCK_RAMP + 0.5, 0, 1)
    return VDD * wave


def lane_traces():
    """Every trace of the synthetic lane run that the comparison reads, by raw file name."""
    sequence = stimulus.lane_sequence()
    time = time_axis()
    traces = {"time": time}

    tx_diff = nrz(time, sequence.bits, ORIGIN, TX_ONE, TX_ZERO)
    tx_common = nrz(time, sequence.bits, ORIGIN, CM_ONE, CM_ZERO)
    traces["v(txp)"] = tx_common + tx_diff / 2
    traces["v(txn)"] = tx_common - tx_diff / 2

    rx_diff = lane_volts(time)
    traces["v(rxp)"] = 0.6 + rx_diff / 2
    traces["v(rxn)"] = 0.6 - rx_diff / 2

    forwarded = 0.2 * np.sin(2 * np.pi * (time - FORWARDED_PHASE) / 1e-9)
    traces["v(frxp)"] = 0.6 + forwarded / 2
    traces["v(frxn)"] = 0.6 - forwarded / 2
    pad_rises = FORWARDED_PHASE + 1e-9 * np.arange(int(STOP / 1e-9))
    traces["v(clke)"] = clock(time, pad_rises + CLOCK_PATH_E)
    traces["v(clko)"] = clock(time, pad_rises + 0.5e-9 + CLOCK_PATH_O)

    prbs_start = ORIGIN + sequence.prbs_start * UI
    prbs_stop = prbs_start + sequence.prbs_length * UI
    for name, current in CURRENTS.items():
        if name == "txdrv":
            knots = [0.0, prbs_start - STEP, prbs_start + STEP, prbs_stop - STEP, prbs_stop + STEP, STOP]
            current = np.interp(time, knots, [TXDRV_OTHER, TXDRV_OTHER, TXDRV_PRBS, TXDRV_PRBS, TXDRV_OTHER,
                                              TXDRV_OTHER])
        traces[f"i(vsup_{name})"] = -np.broadcast_to(current, time.shape).astype(float)
    return traces


def raw_file(title, traces):
    names = list(traces)
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {traces['time'].size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    rows = np.column_stack([traces[name] for name in names]).astype(np.float64)
    return ("\n".join(lines) + "\nBinary:\n").encode("latin-1") + rows.tobytes()


def pad_wave_text(bits):
    """The model's pad waveform in the pad-waveform testbench's file format, in mV on a 1 ps grid."""
    points = bits.size * 500
    time = (MODEL_FIRST_PS + np.arange(points)) * 1e-12
    values = model_volts(time) * 1e3
    header = f"# first_ps {MODEL_FIRST_PS:.6f} step_ps 1 points {points} bits {bits.size}\n"
    return header + "".join(f"{value:.6f}\n" for value in values)


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "lane.raw").write_bytes(raw_file(f"generated by {GENERATOR}, synthetic lane run", lane_traces()))
    (out / "pad_wave.txt").write_text(pad_wave_text(stimulus.lane_sequence().bits))
    return out


if __name__ == "__main__":
    print(main(sys.argv[1] if len(sys.argv) > 1 else "lane_compare"))
