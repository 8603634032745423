"""Lane model parameters"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from rawhide import clockpath, datapath, lanedeck, measure, spice, stimulus

CODES = clockpath.CODES
CODE_BITS = lanedeck.CODE_BITS
UI = stimulus.UI
COLD_C = -20.0
HOT_C = 110.0
TEMPERATURE_NAMES = ("cold", "corner", "hot")

# Codes of the clock path runs, from which code_rule builds every other code
RULE_CODES = (0, 1, 2, 4, 8, 15, 16, 32, 48, 64, 80, 96, 112, 127)
LOW_BITS = 4

# Start every block deck from a supply-ramped transient operating point with a 1 ns first step
# The lane decks keep the shorter step of lanedeck.POWER_UP, with which the lane's clock
# path runs first found their operating point at sf_cold. On these decks it cost up to 60 CPU
# seconds a deck, and 1 ns gave the same params at the five corners.
POWER_UP = "optran 0 0 0 1n 400n 100n"


class ParamsError(ValueError):
    pass


# Params file

# Name, count (None for the step length) and the range that a figure in the name's unit can take
# The ranges reject a figure written in another unit, for example a delay in ns or a step in V.
# The slicer offsets are magnitudes, because each lane of the model draws their signs.
FORMAT = [
    ("temperatures_c", 3, (-60.0, 200.0)),
    *[(f"clock_{chain}_ps_{name}", CODES, (50.0, 50000.0)) for chain in "eo" for name in TEMPERATURE_NAMES],
    ("instant_e_ps", 3, (-400.0, 400.0)),
    ("instant_o_ps", 3, (-400.0, 400.0)),
    ("step_start_ps", 1, (-5000.0, -1.0)),
    ("step_rise_mv", None, (-2000.0, 2000.0)),
    ("step_fall_mv", None, (-2000.0, 2000.0)),
    ("level_low_mv", 1, (-1000.0, -5.0)),
    ("offset_e_mv", 1, (0.0, 200.0)),
    ("offset_o_mv", 1, (0.0, 200.0)),
    ("noise_rms_mv", 1, (0.0, 100.0)),
    ("jitter_rms_ps", 1, (0.0, 200.0)),
    ("settle_ns", 1, (1.0, 1e6)),
    ("lane_latency_ps", 1, (100.0, 1e6)),
    ("rck250_after_even_ps", 1, (100.0, 5000.0)),
    ("aperture_ps", 1, (1.0, 500.0)),
]
NAMES = [name for name, _, _ in FORMAT]
UNITS = ("c", "ps", "ns", "us", "s", "mv", "v", "uv")

# Smallest settled swing of a step, which a step written in V would miss
STEP_SWING_MIN = 5.0


def _unit_swapped(name):
    """The known name that NAME would be with another unit, or None."""
    parts = name.split("_")
    for index, part in enumerate(parts):
        if part not in UNITS:
            continue
        for unit in UNITS:
            candidate = "_".join(parts[:index] + [unit] + parts[index + 1:])
            if candidate != name and candidate in NAMES:
                return candidate
    return None


def write_params(path, params, corner_name, generator, sources):
    """Write PARAMS (name to figures) as a params file, each line after a comment naming its source.

    SOURCES maps every name to the comment that names the run or assumption it comes from.
    """
    check_params(params)
    missing = [name for name in NAMES if not sources.get(name)]
    if missing:
        raise ParamsError("no source given for " + ", ".join(missing))
    lines = [f"# corner {corner_name}, written by {generator}"]
    for name in NAMES:
        values = np.atleast_1d(np.asarray(params[name], dtype=float))
        for comment in str(sources[name]).splitlines():
            lines.append(f"# {comment}")
        lines.append(f"{name} {values.size} " + " ".join(f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a params file into a dict of float arrays, failing on anything out of format."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"missing params file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        name = fields[0]
        where = f"{path}:{number}"
        if name not in NAMES:
            swapped = _unit_swapped(name)
            if swapped:
                raise ParamsError(f"{where}: {name} has the wrong unit, {swapped} expected")
            raise ParamsError(f"{where}: unknown name {name}")
        if name in params:
            raise ParamsError(f"{where}: {name} given twice")
        if len(fields) < 2 or not re.fullmatch(r"\d+", fields[1]):
            raise ParamsError(f"{where}: {name} has no count")
        count = int(fields[1])
        if len(fields) - 2 != count:
            raise ParamsError(f"{where}: {name} holds {len(fields) - 2} numbers, its count says {count}")
        try:
            values = np.array([float(field) for field in fields[2:]])
        except ValueError as exc:
            raise ParamsError(f"{where}: {name} holds a garbled number ({exc})") from exc
        params[name] = values
    check_params(params, where=str(path))
    return params


# Params with no counterpart in a transistor lane's transient, which draws no mismatch and no device noise
RANDOM_NAMES = ("offset_e_mv", "offset_o_mv", "noise_rms_mv", "jitter_rms_ps")


def without_random_errors(path, out_path, generator):
    """Copy the params file PATH to OUT_PATH with RANDOM_NAMES set to zero, and return the params read back.

    A model lane trained on the copy stands for a transistor lane simulated from its schematic, whose
    transient has no slicer offset, no noise and no jitter. Each changed line keeps its source comment
    and gains one that says what was set and by what.
    """
    lines = Path(path).read_text().splitlines()
    out = []
    seen = set()
    for line in lines:
        name = line.split(" ", 1)[0] if line and not line.startswith("#") else ""
        if name in RANDOM_NAMES:
            if name in seen:
                raise ParamsError(f"{path}: {name} given twice")
            seen.add(name)
            out.append(f"# set to 0 by {generator}: the transistor lane's transient has no mismatch and no noise")
            out.append(f"{name} 1 0")
        else:
            out.append(line)
    missing = [name for name in RANDOM_NAMES if name not in seen]
    if missing:
        raise ParamsError(f"{path}: missing " + ", ".join(missing))
    Path(out_path).write_text("\n".join(out) + "\n")
    return read_params(out_path)


def check_params(params, where="params"):
    """Check names, counts, finite numbers and the range of each unit."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParamsError(f"{where}: missing " + ", ".join(missing))
    for name, count, (low, high) in FORMAT:
        values = np.atleast_1d(np.asarray(params[name], dtype=float))
        if count is not None and values.size != count:
            raise ParamsError(f"{where}: {name} holds {values.size} numbers, {count} expected")
        if not np.all(np.isfinite(values)):
            raise ParamsError(f"{where}: {name} holds a number that is not finite")
        if values.min() < low or values.max() > high:
            raise ParamsError(f"{where}: {name} lies outside {low:g} to {high:g}, a wrong unit or a failed run")
    rise = np.atleast_1d(params["step_rise_mv"])
    fall = np.atleast_1d(params["step_fall_mv"])
    if rise.size != fall.size or rise.size < 2:
        raise ParamsError(f"{where}: step_rise_mv and step_fall_mv need the same length of 2 or more")
    if rise[-1] < STEP_SWING_MIN or fall[-1] > -STEP_SWING_MIN:
        raise ParamsError(f"{where}: a step settles below {STEP_SWING_MIN:g} mV, a wrong unit or sign")
    temperatures = np.asarray(params["temperatures_c"], dtype=float)
    if not (temperatures[0] <= temperatures[1] <= temperatures[2] and temperatures[0] < temperatures[2]):
        raise ParamsError(f"{where}: temperatures_c must run from cold to hot")


def sample_delay(params, chain, code, temperature):
    """Clock path less sampling instant of one slicer at CODE, linear in temperature between the tables."""
    temperatures = np.asarray(params["temperatures_c"], dtype=float)
    clock = [params[f"clock_{chain}_ps_{name}"][code] for name in TEMPERATURE_NAMES]
    sample = np.asarray(clock) - np.asarray(params[f"instant_{chain}_ps"])
    if temperatures[1] in (temperatures[0], temperatures[2]):
        keep = [0, 2]
        return float(np.interp(temperature, temperatures[keep], sample[keep]))
    return float(np.interp(temperature, temperatures, sample))


# Code rule

def code_rule(codes, delays):
    """Delay of every code from the delays at RULE_CODES, which CODES must hold.

    Each multiple of 16 is taken as measured. The low four bits add their weights, each the delay
    at code 2**k less that at code 0, and every pair of set low bits adds a term in proportion to
    the product of their unit counts (1, 2, 4 and 8), scaled so that code 15 is met. Bit 3 adds
    once more, when bit 4 is set, what code 127 takes beyond code 112 and the low bits at code 15.
    """
    table = {int(code): float(delay) for code, delay in zip(codes, np.asarray(delays, dtype=float))}
    missing = [code for code in RULE_CODES if code not in table]
    if missing:
        raise ParamsError("the rule needs codes " + ", ".join(str(code) for code in missing))
    if not all(np.isfinite(table[code]) for code in RULE_CODES):
        raise ParamsError("a delay of the rule's codes is not a number")
    every = np.arange(CODES)
    bits = (every[:, None] >> np.arange(LOW_BITS)) & 1
    low = every % 16

    # Weights and pair terms of the low bits
    # The loads of bits 0 to 3 sit on the line's last four stages and those of bit 4 on the four
    # stages before (cells/deskew/parts.spice). A loaded stage slows the edge into the next one,
    # so the loads of neighbouring stages do not add.
    weights = np.array([table[1 << bit] - table[0] for bit in range(LOW_BITS)])
    units = 2.0 ** np.arange(LOW_BITS)
    pairs = low ** 2 - bits @ units ** 2
    pair = (table[15] - table[0] - weights.sum()) / pairs[15]
    lows = bits @ weights + pair * pairs

    # Bits 3 and 4 together
    both = (table[127] - table[112]) - (table[15] - table[0])
    highs = np.array([table[code - code % 16] for code in every])
    return highs + lows + both * bits[:, 3] * ((every >> 4) & 1)


def rule_error(codes, delays):
    """Worst absolute difference between the rule and the measured delays, and its code."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if delays.shape != codes.shape or not np.all(np.isfinite(delays)):
        raise ParamsError("the rule error needs one finite delay for each code")
    error = delays - code_rule(codes, delays)[codes]
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), int(codes[worst])


# Decks at another temperature

def at_temperature(corner, temperature, workdir):
    """The corner with a header that sets TEMPERATURE.

    The header includes signoff's own and then gives its own .temp, because ngspice keeps the
    last .temp of a deck. An .options temp line does not override the header's .temp.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / f"header_{temperature:g}C.spice"
    header.write_text(f"* {corner.name} at {temperature:g} C\n.include {corner.header}\n.temp {temperature:g}\n")
    return dataclasses.replace(corner, header=header, temp=float(temperature))


def temperatures_of(corner):
    return (COLD_C, float(corner.temp), HOT_C)


# Clock path at the rule's codes

def edge_time(time, wave, vdd, start, rising=True):
    """Mean 20 to 80 % time of the rising or falling edges of a clock after START."""
    low, low_dir = measure.crossings(time, wave, level=0.2 * vdd, start=start)
    high, high_dir = measure.crossings(time, wave, level=0.8 * vdd, start=start)
    if rising:
        first, second = low[low_dir > 0], high[high_dir > 0]
    else:
        first, second = high[high_dir < 0], low[low_dir < 0]
    durations = []
    for begin in first:
        later = second[second > begin]
        if len(later):
            durations.append(later[0] - begin)
    durations = np.array(durations)
    if durations.size == 0 or np.any(durations > 300e-12):
        raise datapath.SamplingError("clock edges out of order or slower than 300 ps")
    return float(durations.mean())


def crossing_slew(time, wave, start):
    """Mean absolute slope of WAVE at its zero crossings after START, in V/s."""
    time, wave = datapath.finite_traces(time, wave=wave)
    index = np.nonzero((np.sign(wave[:-1]) != np.sign(wave[1:])) & (time[:-1] > start))[0]
    if index.size < 2:
        raise datapath.SamplingError("too few zero crossings to take a slew")
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return float(np.abs(slope).mean())


def clock_path_run(corner, workdir, netlist_text=None, codes=RULE_CODES):
    """Pad to slicer clock delays at CODES from the bench source, with edge rates and receiver slew."""
    codes = list(codes)
    entry = clockpath.transistor_line(corner, netlist_text)
    window = clockpath.code_windows(clockpath.process_of(corner), codes, entry)
    probes = (clockpath.entry_probes() if entry else []) + ["xclkrx.s2p", "xclkrx.s2n"]
    wave, power, start, cpu = clockpath.run_transient(corner, workdir, window, netlist_text, codes, probes)
    delay_e, delay_o = clockpath.chain_delays(wave, start, window, codes, corner.vdd / 2, entry, clockpath.WARMUP)
    time = wave["time"]
    stage = wave["v(xclkrx.s2p)"] - wave["v(xclkrx.s2n)"]
    return {
        "codes": codes, "delay_e": delay_e, "delay_o": delay_o, "cpu_s": cpu,
        "rise_e": edge_time(time, wave["v(clke)"], corner.vdd, start),
        "fall_e": edge_time(time, wave["v(clke)"], corner.vdd, start, rising=False),
        "rise_o": edge_time(time, wave["v(clko)"], corner.vdd, start),
        "fall_o": edge_time(time, wave["v(clko)"], corner.vdd, start, rising=False),
        "stage_slew": crossing_slew(time, stage, start),
    }


# Lane clock path against the clock path run

# Measured spans of the receiver and the load decks
# The bench source's receiver settles within 0.1 ps about 7 ns after its clock starts at 2 ns.
# The load deck's lane and bench lines come from the same clock buffers, and their difference
# holds within 0.3 ps from the third period on. Each span holds three edges, which at tt gave
# offsets within 0.04 ps of five edges.
OFFSET_STOP = 12.5e-9
OFFSET_FROM = 9e-9
LOAD_STOP = 8.5e-9
LOAD_FROM = 5e-9
OFFSET_SPREAD = 10e-12


def receiver_deck(corner, netlist_text=None):
    """Two loaded clock receivers, one on the forwarded clock's own path and one on the bench source."""
    source_p, source_n = clockpath.pad_sources(OFFSET_STOP)
    out = [f"* rawhide-bond forwarded clock against the bench source at {corner.name}",
           lanedeck.includes(corner, netlist_text), lanedeck.supplies(corner.vdd),
           lanedeck.clock_sources(corner.vdd), lanedeck.transmit_clock(), lanedeck.forwarded_clock()]
    out.append(f"""
* clock receiver on the forwarded clock, with the lane's line as one more load
xclkrx frxp frxn en vref ckp ckn vdd_clkrx 0 clkrx
xlines ckp ckn vdd_bench 0 deskew_load lines={lanedeck.NEIGHBOURS + 1}
cw_spine_p ckp 0 150f
cw_spine_n ckn 0 150f

* clock receiver on the bench source of the clock path run
vbsp bsrcp 0 {clockpath.pwl(source_p)}
vbsn bsrcn 0 {clockpath.pwl(source_n)}
rbsp bsrcp btxp 50
rbsn bsrcn btxn 50
xpad_btx btxp btxn pads
xchannel_bench btxp btxn brxp brxn channel
xpad_brx brxp brxn pads
xclkrx_bench brxp brxn en vref bckp bckn vdd_bench 0 clkrx
xlines_bench bckp bckn vdd_bench 0 deskew_load lines={lanedeck.NEIGHBOURS + 1}
cw_bspine_p bckp 0 150f
cw_bspine_n bckn 0 150f

.save v(frxp) v(frxn) v(ckp) v(ckn) v(brxp) v(brxn) v(bckp) v(bckn)
.tran 10p {OFFSET_STOP:.4e} 0 20e-12
{clockpath.SOLVER}
.control
{POWER_UP}
run
write receiver.raw
.endc
.end
""")
    return "\n".join(out)


def load_deck(corner, netlist_text=None):
    """Two deskew lines at code 127 from one clock, one loaded as in the lane and one as in the clock path run.

    Code 127 joins every switched load, because at code 0 they all sit behind off gates and the
    operating point crawled.
    """
    vdd = corner.vdd
    ones = " ".join(["one"] * CODE_BITS)
    return f"""* rawhide-bond slicer clock loads at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}
{lanedeck.clock_sources(vdd)}

* both lines from the same clock buffers
xckp ckp ck1g vdd_bench 0 sg13g2_buf_4
xckn ckn ck1gb vdd_bench 0 sg13g2_buf_4

* line loaded by both slicers and the demultiplexer, as in the lane
xdeskew ckp ckn {ones} en clke clko vdd_deskew 0 deskew
xslicer_e fe_p fe_n clke qe qe_b vdd_slicer 0 slicer
xslicer_o fe_p fe_n clko qo qo_b vdd_slicer 0 slicer
xdemux qe qo clke clko por r0 r1 r2 r3 r4 r5 r6 r7 rck250 vdd_demux 0 demux
xcapture_ck rck_logic rck250 vdd_bench 0 sg13g2_buf_4
cw_rck250 rck250 0 30f

* line loaded by the slicers alone, as in the clock path run
xbdeskew ckp ckn {ones} en bclke bclko vdd_bench 0 deskew
xbslicer_e fe_p fe_n bclke bqe bqe_b vdd_bench 0 slicer
xbslicer_o fe_p fe_n bclko bqo bqo_b vdd_bench 0 slicer

* slicer inputs held apart
vdatap datap 0 0.77
vdatan datan 0 0.75
rdatap datap fe_p 1k
rdatan datan fe_n 1k

.save v(ckp) v(ckn) v(clke) v(clko) v(bclke) v(bclko)
.tran 10p {LOAD_STOP:.4e} 0 20e-12
{clockpath.SOLVER}
.control
{POWER_UP}
run
write load.raw
.endc
.end
"""


def folded_delay(time, pad, clock, vdd, start, rising_pad, level=0.0, period=1e-9):
    """Mean delay, modulo one period, from the crossings of PAD in one direction to the clock's rising edges."""
    time, pad, clock = datapath.finite_traces(time, pad=pad, clock=clock)
    pad_times = clockpath.crossings(time, pad, level, rising_pad)
    out_times = clockpath.crossings(time, clock, vdd / 2, True)
    out_times = out_times[out_times > start]
    delays = []
    for edge in out_times:
        before = pad_times[pad_times < edge]
        if len(before):
            delays.append((edge - before[-1]) % period)
    delays = np.array(delays)
    if delays.size < 3:
        raise datapath.SamplingError("the clock does not follow its input")
    if np.ptp(delays) > OFFSET_SPREAD:
        raise datapath.SamplingError(f"clock delays spread over {np.ptp(delays) * 1e12:.1f} ps")
    return float(delays.mean())


def wrapped(value, period=1e-9):
    return (value + 0.5 * period) % period - 0.5 * period


def source_offset(corner, workdir, netlist_text=None):
    """Lane clock path less the clock path run's, both chains, and the lane's slicer clock edges.

    The receiver part is the delay of a loaded clkrx on the forwarded clock's own path less that
    on the bench source. The load part is the delay of the deskew line at code 0 with the
    demultiplexer on its outputs less that with the slicers alone.
    """
    workdir = Path(workdir)
    vdd = corner.vdd
    _, cpu_receiver, _ = spice.run_deck(receiver_deck(corner, netlist_text), workdir, "receiver")
    wave = spice.read_raw(workdir / "receiver.raw")
    time = wave["time"]
    lane_pad = wave["v(frxp)"] - wave["v(frxn)"]
    bench_pad = wave["v(brxp)"] - wave["v(brxn)"]
    result = {}
    for chain, output, rising in (("e", "ckp", True), ("o", "ckn", False)):
        lane = folded_delay(time, lane_pad, wave[f"v({output})"], vdd, OFFSET_FROM, rising)
        bench = folded_delay(time, bench_pad, wave[f"v(b{output})"], vdd, OFFSET_FROM, rising)
        result[f"receiver_{chain}"] = wrapped(lane - bench)

    _, cpu_load, _ = spice.run_deck(load_deck(corner, netlist_text), workdir, "load")
    wave = spice.read_raw(workdir / "load.raw")
    time = wave["time"]
    for chain, source in (("e", "ckp"), ("o", "ckn")):
        lane = folded_delay(time, wave[f"v({source})"], wave[f"v(clk{chain})"], vdd, LOAD_FROM, True, vdd / 2)
        bench = folded_delay(time, wave[f"v({source})"], wave[f"v(bclk{chain})"], vdd, LOAD_FROM, True, vdd / 2)
        result[f"load_{chain}"] = wrapped(lane - bench)
        result[f"offset_{chain}"] = result[f"receiver_{chain}"] + result[f"load_{chain}"]
        result[f"rise_{chain}"] = edge_time(time, wave[f"v(clk{chain})"], vdd, LOAD_FROM)
        result[f"fall_{chain}"] = edge_time(time, wave[f"v(clk{chain})"], vdd, LOAD_FROM, rising=False)
    result["cpu_s"] = cpu_receiver + cpu_load
    return result


# Sampling instants by a scan of the data edge

INSTANT_STEP = 3e-12
# Scanned offsets
# At the five corners and three temperatures every slicer flipped between offsets of 6 and 36 ps.
# The scan keeps five steps below, because a test in the first three periods after the clocks
# start can decide differently, and three above. A flip outside it fails the scan. The offsets stay
# on the 3 ps grid from -15 ps of the earlier, wider scan, so that the instants do not move.
INSTANT_LOW = -9e-12
INSTANT_HIGH = 45e-12
INSTANT_START = 4e-9
INSTANT_READ = 700e-12
SOURCE_LEAD = 65e-12
DATA_SWING = 0.15
DATA_EDGE = 60e-12
CLOCK_RESISTANCE = 50


def scan_offsets():
    count = int(round((INSTANT_HIGH - INSTANT_LOW) / INSTANT_STEP)) + 1
    return INSTANT_LOW + INSTANT_STEP * np.arange(count)


def scan_plan(offsets, start=INSTANT_START):
    """Clock edges and data source edges of the scan.

    In the first half each even clock edge tests a rising data edge and the odd one after it a
    falling edge. One idle period then swaps the polarity, and the second half tests rising
    edges on the odd clock and falling ones on the even clock. Returns the data source edge
    times and the tests as (slicer, direction, clock edge, offset) in time order.
    """
    tests = []
    count = len(offsets)
    for index, offset in enumerate(offsets):
        edge = start + index * 1e-9
        tests.append(("e", "rise", edge, offset))
        tests.append(("o", "fall", edge + 0.5e-9, offset))
    second = start + (count + 1) * 1e-9
    for index, offset in enumerate(offsets):
        edge = second + index * 1e-9
        tests.append(("o", "rise", edge - 0.5e-9, offset))
        tests.append(("e", "fall", edge, offset))
    sources = [clock - offset - SOURCE_LEAD for _, _, clock, offset in tests]
    if np.any(np.diff(sources) < 2 * DATA_EDGE):
        raise datapath.SamplingError("scan edges overlap")
    return sources, tests


def clock_pwl(first_rise, count, vdd, rise, fall, start_high):
    """PWL of a 1 GHz slicer clock whose 20 to 80 % times are RISE and FALL, 50 % duty at vdd/2."""
    ramp_rise, ramp_fall = rise / 0.6, fall / 0.6
    points = [(0.0, vdd if start_high else 0.0)]
    if start_high:
        fall_at = first_rise - 0.5e-9
        points += [(fall_at - ramp_fall / 2, vdd), (fall_at + ramp_fall / 2, 0.0)]
    for index in range(count):
        rise_at = first_rise + index * 1e-9
        fall_at = rise_at + 0.5e-9
        points += [(rise_at - ramp_rise / 2, 0.0), (rise_at + ramp_rise / 2, vdd),
                   (fall_at - ramp_fall / 2, vdd), (fall_at + ramp_fall / 2, 0.0)]
    return points


def instant_deck(corner, sources, clocks, stop, netlist_text=None):
    """Receiver, both slicers and the demultiplexer, data behind the channel, clocks from sources."""
    vdd = corner.vdd
    low, high = 0.6 - DATA_SWING, 0.6 + DATA_SWING
    points_p = datapath.source_points(sources, low, high, DATA_EDGE)
    points_n = [(t, 1.2 - v) for t, v in points_p]
    clock_e, clock_o = clocks
    return f"""* rawhide-bond sampling instant scan at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}

* reset, reference and enable
vpor_src por_src 0 pwl(0 {vdd} {INSTANT_START - 2e-9:.4e} {vdd} {INSTANT_START - 1.95e-9:.4e} 0)
xpor por por_src vdd_bench 0 sg13g2_buf_2
vvref_src vref_src 0 0.6
rvref vref_src vref 5k
cvref vref 0 2p
xtie_en en vdd_bench 0 sg13g2_tiehi

* slicer clocks with the deskew line's edges, behind {CLOCK_RESISTANCE} ohm
vclke_src clke_src 0 {clockpath.pwl(clock_e)}
vclko_src clko_src 0 {clockpath.pwl(clock_o)}
rclke clke_src clke {CLOCK_RESISTANCE}
rclko clko_src clko {CLOCK_RESISTANCE}

{lanedeck.driven_receiver(points_p, points_n)}
.tran 5p {stop:.5e} 0 20p
{clockpath.SOLVER}
.control
{POWER_UP}
run
write scan.raw
.endc
.end
"""


def flip_point(offsets, seen, label):
    """Offset at which a slicer starts to take the new bit, from a scan that must flip once."""
    offsets = np.asarray(offsets, dtype=float)
    seen = np.asarray(seen, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != seen.shape or not np.all(np.isfinite(offsets)):
        raise datapath.SamplingError(f"{label}: the scan's offsets are not one finite value for each step")
    order = np.argsort(offsets)
    offsets, seen = offsets[order], seen[order]
    if seen.all() or not seen.any():
        raise datapath.SamplingError(f"{label}: the slicer {'took' if seen.all() else 'missed'} every step of the scan")
    first_seen = int(np.argmax(seen))
    if not seen[first_seen:].all():
        raise datapath.SamplingError(f"{label}: the scan flips more than once")
    if first_seen == 0:
        raise datapath.SamplingError(f"{label}: the flip lies below the scan")
    return 0.5 * (offsets[first_seen - 1] + offsets[first_seen])


def sampling_scan(corner, workdir, clock_edges, netlist_text=None):
    """Clock edge less pad crossing at which each slicer flips, both directions, in one run.

    CLOCK_EDGES gives the 20 to 80 % rise and fall times of the even and the odd slicer clock.
    """
    vdd = corner.vdd
    offsets = scan_offsets()
    sources, tests = scan_plan(offsets)
    periods = 2 * len(offsets) + 3
    clocks = (clock_pwl(INSTANT_START, periods, vdd, clock_edges["rise_e"], clock_edges["fall_e"], False),
              clock_pwl(INSTANT_START + 0.5e-9, periods, vdd, clock_edges["rise_o"], clock_edges["fall_o"], True))
    stop = tests[-1][2] + INSTANT_READ + 100e-12
    _, cpu, _ = spice.run_deck(instant_deck(corner, sources, clocks, stop, netlist_text), workdir, "scan")
    wave = spice.read_raw(Path(workdir) / "scan.raw")
    time = wave["time"]

    # Pair each test with its pad crossing and its clock edge as they came out
    pad = datapath.pad_crossings(time, wave["v(rxp)"] - wave["v(rxn)"], len(tests))
    measured = {}
    for name in "eo":
        times, directions = measure.crossings(time, wave[f"v(clk{name})"], level=vdd / 2, start=INSTANT_START - 0.3e-9)
        measured[name] = times[directions > 0]
    results = {}
    for slicer, direction in (("e", "rise"), ("e", "fall"), ("o", "rise"), ("o", "fall")):
        achieved, flags = [], []
        for index, (name, kind, clock, _) in enumerate(tests):
            if (name, kind) != (slicer, direction):
                continue
            edges = measured[name]
            nearest = edges[np.argmin(np.abs(edges - clock))]
            if abs(nearest - clock) > 20e-12:
                raise datapath.SamplingError(f"clk{name} has no edge near {clock * 1e9:.3f} ns")
            at = nearest + INSTANT_READ
            difference = np.interp(at, time, wave[f"v(q{name})"]) - np.interp(at, time, wave[f"v(q{name}_b)"])
            if abs(difference) < 0.5 * vdd:
                raise datapath.SamplingError(f"slicer {name} undecided {INSTANT_READ * 1e12:.0f} ps after its edge")
            took = difference > 0 if direction == "rise" else difference < 0
            achieved.append(nearest - pad[index])
            flags.append(took)
        results[(slicer, direction)] = flip_point(achieved, flags, f"{slicer} {direction}")
    return results, cpu


# Step responses at the receiver pad

STEP_START = -300e-12
STEP_SAMPLES = 6300
STEP_WORDS = np.array([0, 0, 255, 255, 0, 0])
STEP_RISE_WORD = 2
STEP_FALL_WORD = 4
STEP_SETTLED = 0.005

# Largest difference of the two steps' final swings that is evened out
# A model that adds a step for every transition drifts by that difference at each rise and fall,
# so both steps are made to end at the mean swing over their last nanosecond. The pad settles
# with a time constant of about 1.4 ns, and at 6 ns the two differ by a fraction of a mV.
STEP_MATCH = 1e-3
STEP_BEND = 1000
LEVEL_SPAN = 1.0e-9
CAPTURE_MOVE = 150e-12


def step_sequence():
    bits = np.array([(word >> np.arange(8)) & 1 for word in STEP_WORDS]).reshape(-1)
    return stimulus.Sequence(bits=bits, marker_start=0, burst_start=0, burst_length=0, prbs_start=0,
                             prbs_length=0)


def step_deck(corner, launch_edges, stop, netlist_text=None):
    """Data serialiser, driver and channel into the receiver, one rising and one falling step."""
    vdd = corner.vdd
    sequence = step_sequence()
    out = [f"* rawhide-bond step responses at {corner.name}", lanedeck.includes(corner, netlist_text),
           lanedeck.supplies(vdd), lanedeck.clock_sources(vdd), lanedeck.transmit_clock(), "", "* logic words"]
    for bit in range(stimulus.WORD_BITS):
        out.append(f"vword{bit} word{bit}_src 0 pwl({stimulus.word_pwl(sequence, bit, launch_edges, vdd)})")
        out.append(f"xword{bit} d{bit} word{bit}_src vdd_bench 0 sg13g2_buf_2")
        out.append(f"cw_d{bit} d{bit} 0 20f")
    data_bits = " ".join(f"d{bit}" for bit in range(stimulus.WORD_BITS))
    out.append(f"""
* data serialiser, driver, channel and receiver
xser8 {data_bits} ck1g ck1gb ck500 ck500b ck250 ck250b ser_p ser_n vdd_ser8 0 ser8
xtxdrv ser_p ser_n en vref txp txn vdd_txdrv 0 txdrv
xpad_tx txp txn pads
xchannel txp txn rxp rxn channel
xpad_rx rxp rxn pads
xrxfe rxp rxn en vref fe_p fe_n vdd_rxfe 0 rxfe
xslicer_e fe_p fe_n zero qe qe_b vdd_slicer 0 slicer
xslicer_o fe_p fe_n zero qo qo_b vdd_slicer 0 slicer

.save v(rxp) v(rxn) v(ck250)
.tran 5p {stop:.4e} 0 10e-12
.control
{POWER_UP}
run
write step.raw
.endc
.end
""")
    return "\n".join(out)


def step_responses(time, diff, cross_rise, cross_fall, spacing):
    """Rising and falling steps on a 1 ps grid, their levels and the reference boundary.

    The reference boundary of the rising step lies midway between its own crossing and the
    falling crossing less SPACING, the whole number of UI between the two edges, so that both
    steps keep their own delay around the same grid.
    """
    time, diff = datapath.finite_traces(time, diff=diff)
    boundary = 0.5 * (cross_rise + cross_fall - spacing)
    grid = STEP_START + 1e-12 * np.arange(STEP_SAMPLES)
    levels = {}
    steps = {}
    for name, origin in (("rise", boundary), ("fall", boundary + spacing)):
        before = (time >= origin + STEP_START - LEVEL_SPAN) & (time < origin + STEP_START)
        if not before.any():
            raise datapath.SamplingError(f"no settled level before the {name} step")
        levels[name] = float(np.mean(diff[before]))
        if origin + grid[-1] > time[-1]:
            raise datapath.SamplingError(f"the run ends inside the {name} step")
        steps[name] = np.interp(origin + grid, time, diff) - levels[name]
        tail = steps[name][-200:]
        if np.ptp(tail) > STEP_SETTLED * abs(tail.mean()):
            raise datapath.SamplingError(f"the {name} step still moves at its end")

    # Even out the final swings
    mismatch = steps["rise"][-1] + steps["fall"][-1]
    if abs(mismatch) > STEP_MATCH:
        raise datapath.SamplingError(f"the steps end {mismatch * 1e3:.2f} mV apart in swing")
    bend = np.clip((np.arange(STEP_SAMPLES) - (STEP_SAMPLES - STEP_BEND)) / STEP_BEND, 0.0, 1.0)
    steps["rise"] = steps["rise"] - 0.5 * mismatch * bend
    steps["fall"] = steps["fall"] - 0.5 * mismatch * bend
    return steps, levels, boundary, mismatch


def step_run(corner, workdir, netlist_text=None):
    """Steps at the receiver pad, settled low level and the lane latency at the corner."""
    workdir = Path(workdir)
    words = len(STEP_WORDS)
    launch, cpu_txclk = lanedeck.word_clock_edges(corner, workdir / "txclk", netlist_text, words + 2, POWER_UP)
    stop = launch[STEP_FALL_WORD + 1] + 8e-9
    _, cpu, _ = spice.run_deck(step_deck(corner, launch, stop, netlist_text), workdir, "step")
    wave = spice.read_raw(workdir / "step.raw")
    time = wave["time"]
    diff = wave["v(rxp)"] - wave["v(rxn)"]

    # Take the ser8 capture edges from the run's own word clock
    # ser8's load delays ck250 by about 40 ps against the txclk run, which only places the words.
    ck_times, ck_directions = measure.crossings(time, wave["v(ck250)"], level=corner.vdd / 2)
    rising = ck_times[ck_directions > 0]
    capture = {}
    for name, word in (("rise", STEP_RISE_WORD), ("fall", STEP_FALL_WORD)):
        expected = launch[word + 1]
        nearest = rising[np.argmin(np.abs(rising - expected))]
        if abs(nearest - expected) > CAPTURE_MOVE:
            raise datapath.SamplingError("ck250 of the step run differs from the txclk phase run")
        capture[name] = nearest

    # Find each step's zero crossing after its capture edge
    crossings = {}
    times, directions = measure.crossings(time, diff, level=0.0, start=capture["rise"])
    for name, direction in (("rise", 1), ("fall", -1)):
        chosen = times[(directions == direction) & (times > capture[name])]
        if len(chosen) == 0:
            raise datapath.SamplingError(f"no {name} crossing at the receiver pad")
        crossings[name] = chosen[0]
    if len(times) != 2:
        raise datapath.SamplingError(f"{len(times)} pad crossings for two steps")
    spacing = capture["fall"] - capture["rise"]
    if abs(spacing / UI - round(spacing / UI)) > 0.01:
        raise datapath.SamplingError("the two steps are not a whole number of UI apart")
    spacing = round(spacing / UI) * UI
    steps, levels, boundary, mismatch = step_responses(time, diff, crossings["rise"], crossings["fall"], spacing)
    return {
        "step_rise": steps["rise"], "step_fall": steps["fall"], "level_low": levels["rise"],
        "level_high": levels["fall"], "latency": boundary - capture["rise"],
        "crossing_skew": (crossings["rise"] - boundary), "swing_mismatch": mismatch, "cpu_s": cpu + cpu_txclk,
    }


# Demultiplexer timing

# Span of the demultiplexer run
# The reset is released at 3 ns and synchronised by two falling edges, so the divider runs from
# the third cycle. The delay is averaged over the rck250 edges after DEMUX_FROM.
DEMUX_RESET = 3e-9
DEMUX_START = 4e-9
DEMUX_CYCLES = 13
DEMUX_FROM = 8e-9
DEMUX_SPREAD = 2e-12


def demux_deck(corner, clock_edges, stop, netlist_text=None):
    """Both slicers, the demultiplexer and the logic's load, slicer clocks with the line's edges.

    The receiver is left out of the lane's receiver and the slicers' inputs are held apart,
    because it plays no part in the word clock and took a quarter of the run's time.
    """
    vdd = corner.vdd
    clock_e = clock_pwl(DEMUX_START, DEMUX_CYCLES, vdd, clock_edges["rise_e"], clock_edges["fall_e"], False)
    clock_o = clock_pwl(DEMUX_START + 0.5e-9, DEMUX_CYCLES, vdd, clock_edges["rise_o"], clock_edges["fall_o"], True)
    receiver = "\n".join(line for line in lanedeck.receiver().splitlines() if not line.startswith("xrxfe "))
    return f"""* rawhide-bond demultiplexer timing at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}

* reset and slicer inputs held apart
vpor_src por_src 0 pwl(0 {vdd} {DEMUX_RESET:.4e} {vdd} {DEMUX_RESET + 50e-12:.4e} 0)
xpor por por_src vdd_bench 0 sg13g2_buf_2
vfe_p fe_p 0 0.81
vfe_n fe_n 0 0.79

* slicer clocks with the deskew line's edges, behind {CLOCK_RESISTANCE} ohm
vclke_src clke_src 0 {clockpath.pwl(clock_e)}
vclko_src clko_src 0 {clockpath.pwl(clock_o)}
rclke clke_src clke {CLOCK_RESISTANCE}
rclko clko_src clko {CLOCK_RESISTANCE}
{receiver}

.save v(clke) v(rck250)
.tran 5p {stop:.4e} 0 10e-12
.control
{POWER_UP}
run
write demux.raw
.endc
.end
"""


def rck250_delay(time, clke, rck250, vdd, start):
    """Mean time from the rising edge of clke to the rising edge of rck250 that its falling edge makes.

    The divider steps on the falling edge of clke, so each rck250 edge is paired with the last
    falling edge before it and that edge's own rising edge.
    """
    time, clke, rck250 = datapath.finite_traces(time, clke=clke, rck250=rck250)
    rises = clockpath.crossings(time, clke, vdd / 2, True)
    falls = clockpath.crossings(time, clke, vdd / 2, False)
    outputs = clockpath.crossings(time, rck250, vdd / 2, True)
    delays = []
    for edge in outputs[outputs > start]:
        fall = falls[falls < edge]
        if not len(fall):
            continue
        rise = rises[rises < fall[-1]]
        if not len(rise):
            continue
        delays.append(edge - rise[-1])
    spread = float(np.ptp(delays)) if delays else 0.0
    if len(delays) < 2 or spread > DEMUX_SPREAD:
        raise datapath.SamplingError(f"rck250 does not run steadily in the demultiplexer run: {len(delays)} "
                                     f"edges spread over {spread * 1e12:.1f} ps")
    return float(np.mean(delays))


def demux_run(corner, workdir, clock_edges, netlist_text=None):
    """Delay from the even slicer clock's rising edge to rck250's rising edge, with the lane's loads."""
    stop = DEMUX_START + (DEMUX_CYCLES + 1) * 1e-9
    _, cpu, _ = spice.run_deck(demux_deck(corner, clock_edges, stop, netlist_text), workdir, "demux")
    wave = spice.read_raw(Path(workdir) / "demux.raw")
    delay = rck250_delay(wave["time"], wave["v(clke)"], wave["v(rck250)"], corner.vdd, DEMUX_FROM)
    return {"rck250_after_even": delay, "cpu_s": cpu}


# Wake settling

# Wake run lengths
# The driver's common mode settled within 440 ns at the five corners (ss_hot the longest) and the
# slicer clocks at code 127 within 8.1 ns at tt and ss_hot. The clock check needs five settled
# edges before the end.
WAKE_ENABLE = 5e-9
WAKE_DRIVER_STOP = 1.0e-6
WAKE_CLOCK_STOP = 20e-9
WAKE_TOLERANCE = 10e-3
WAKE_FINAL = 100e-9
CLOCK_TOLERANCE = 5e-12

# Code of the deskew line in the clock wake run
# Code 127 switches in every load of the line and settled last in a run of lines at codes 0, 64
# and 127 at tt. The three lines cost 221 CPU seconds in that run, and the slicer clocks settled
# within 8.1 ns at tt and ss_hot where the driver took 320 and 440 ns, so one line is run.
WAKE_CODES = (127,)


def enable_source(name, vdd):
    return (f"ven_{name} en_{name}_src 0 pwl(0 0 {WAKE_ENABLE:.4e} 0 {WAKE_ENABLE + 50e-12:.4e} {vdd})\n"
            f"xen_{name} en_{name} en_{name}_src vdd_bench 0 sg13g2_buf_2")


def wake_driver_deck(corner, netlist_text=None):
    """Driver with a static bit into the channel and the receiver, both enabled after the operating point."""
    vdd = corner.vdd
    return f"""* rawhide-bond driver and receiver wake at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}
vvref_src vref_src 0 0.6
rvref vref_src vref 5k
cvref vref 0 2p
xtie_one one vdd_bench 0 sg13g2_tiehi
xtie_zero zero vdd_bench 0 sg13g2_tielo
{enable_source("tx", vdd)}
{enable_source("rx", vdd)}

* driver holding a one, channel and receiver
xtxdrv one zero en_tx vref txp txn vdd_txdrv 0 txdrv
xpad_tx txp txn pads
xchannel txp txn rxp rxn channel
xpad_rx rxp rxn pads
xrxfe rxp rxn en_rx vref fe_p fe_n vdd_rxfe 0 rxfe
xslicer_e fe_p fe_n zero qe qe_b vdd_slicer 0 slicer
xslicer_o fe_p fe_n zero qo qo_b vdd_slicer 0 slicer

.save v(txp) v(txn) v(fe_p) v(fe_n)
.tran 1n {WAKE_DRIVER_STOP:.4e} 0 1n
.control
{POWER_UP}
run
write wake_driver.raw
.endc
.end
"""


def wake_clock_deck(corner, netlist_text=None, codes=WAKE_CODES):
    """Clock receiver, neighbour loads and a deskew line at each code, enabled after the operating point."""
    vdd = corner.vdd
    source_p, source_n = clockpath.pad_sources(WAKE_CLOCK_STOP)
    lines = []
    saves = ["v(padp)", "v(padn)"]
    for code in codes:
        code_bits = " ".join("one" if (code >> bit) & 1 else "zero" for bit in range(CODE_BITS))
        lines.append(f"xdeskew_{code} ckp ckn {code_bits} en_dsk clke_{code} clko_{code} vdd_deskew 0 deskew")
        lines.append(f"xslicer_e_{code} zero one clke_{code} qe_{code} qe_b_{code} vdd_slicer 0 slicer")
        lines.append(f"xslicer_o_{code} zero one clko_{code} qo_{code} qo_b_{code} vdd_slicer 0 slicer")
        saves += [f"v(clke_{code})", f"v(clko_{code})"]
    body = "\n".join(lines)
    return f"""* rawhide-bond clock path wake at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}
vvref_src vref_src 0 0.6
rvref vref_src vref 5k
cvref vref 0 2p
xtie_one one vdd_bench 0 sg13g2_tiehi
xtie_zero zero vdd_bench 0 sg13g2_tielo
{enable_source("clk", vdd)}
{enable_source("dsk", vdd)}

* forwarded clock from the bench source through the channel
vsp srcp 0 {clockpath.pwl(source_p)}
vsn srcn 0 {clockpath.pwl(source_n)}
rsp srcp txp 50
rsn srcn txn 50
xpad_tx txp txn pads
xchannel txp txn padp padn channel
xpad_rx padp padn pads

* receiver, neighbour lines, deskew lines and slicers
xclkrx padp padn en_clk vref ckp ckn vdd_clkrx 0 clkrx
xneighbours ckp ckn vdd_bench 0 deskew_load lines={17 - len(codes)}
cw_spine_p ckp 0 150f
cw_spine_n ckn 0 150f
{body}

.save {" ".join(saves)}
.tran 10p {WAKE_CLOCK_STOP:.4e} 0 20e-12
.control
{POWER_UP}
run
write wake_clock.raw
.endc
.end
"""


def settle_time(time, wave, tolerance, final_span=WAKE_FINAL, start=WAKE_ENABLE):
    """Time after START from which WAVE stays within TOLERANCE of its final mean."""
    time, wave = datapath.finite_traces(time, wave=wave)
    tail = time >= time[-1] - final_span
    final = float(np.mean(wave[tail]))
    if np.ptp(wave[tail]) > 0.2 * tolerance:
        raise datapath.SamplingError("the wave still moves at the end of the wake run")
    outside = np.nonzero((np.abs(wave - final) > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise datapath.SamplingError("the wave never settles in the wake run")
    return float(time[last + 1] - start)


def clock_settle_time(time, pad, clock, vdd, rising_pad, start=WAKE_ENABLE):
    """Time after START from which every pad edge gives a clock edge at the final delay."""
    time, pad, clock = datapath.finite_traces(time, pad=pad, clock=clock)
    pad_times = clockpath.crossings(time, pad, 0.0, rising_pad)
    out_times = clockpath.crossings(time, clock, vdd / 2, True)
    pad_times = pad_times[pad_times > start]
    delays = np.full(len(pad_times), np.inf)
    for index, edge in enumerate(pad_times[:-1]):
        later = out_times[(out_times > edge)]
        if len(later):
            delays[index] = (later[0] - edge) % 1e-9 if later[0] - edge < 20e-9 else np.inf
    delays = delays[:-1]
    pad_times = pad_times[:-1]
    if delays.size < 8 or not np.all(np.isfinite(delays[-5:])):
        raise datapath.SamplingError("the slicer clock does not run at the end of the wake run")
    final = float(np.mean(delays[-5:]))
    if np.ptp(delays[-5:]) > CLOCK_TOLERANCE:
        raise datapath.SamplingError("the slicer clock still moves at the end of the wake run")
    bad = np.nonzero(np.abs(delays - final) > CLOCK_TOLERANCE)[0]
    if bad.size == 0:
        return 0.0
    if bad[-1] + 1 >= delays.size - 5:
        raise datapath.SamplingError("the slicer clock settles too late in the wake run")
    return float(pad_times[bad[-1] + 1] - start)


def wake_run(corner, workdir, netlist_text=None, codes=WAKE_CODES):
    """Settling times of the driver's common mode, the receiver and both slicer clocks at each code."""
    workdir = Path(workdir)
    vdd = corner.vdd
    _, cpu_driver, _ = spice.run_deck(wake_driver_deck(corner, netlist_text), workdir, "wake_driver")
    wave = spice.read_raw(workdir / "wake_driver.raw")
    time = wave["time"]
    result = {
        "driver": settle_time(time, 0.5 * (wave["v(txp)"] + wave["v(txn)"]), WAKE_TOLERANCE),
        "receiver": settle_time(time, 0.5 * (wave["v(fe_p)"] + wave["v(fe_n)"]), WAKE_TOLERANCE),
    }
    _, cpu_clock, _ = spice.run_deck(wake_clock_deck(corner, netlist_text, codes), workdir, "wake_clock")
    wave = spice.read_raw(workdir / "wake_clock.raw")
    time = wave["time"]
    pad = wave["v(padp)"] - wave["v(padn)"]
    for code in codes:
        result[f"clock_e_{code}"] = clock_settle_time(time, pad, wave[f"v(clke_{code})"], vdd, True)
        result[f"clock_o_{code}"] = clock_settle_time(time, pad, wave[f"v(clko_{code})"], vdd, False)
    result["cpu_s"] = cpu_driver + cpu_clock
    return result


# Noise

NOISE_START = 10e6
NOISE_STOP = 20e9

# Slicer and line noise
# The slicer's pair is copied out of the cell with its drains held, because the whole slicer
# has no operating point that .noise can use: in reset it passes no signal and in evaluate it
# regenerates. Its input noise is weighted by the integration window, from the clock edge until
# the drains' common mode has fallen by INTEGRATION_DROP, about the threshold at which the
# latch's NMOS pair takes over. A loaded line stage is copied likewise and biased at its own trip
# point, and its output noise over its slew at the crossing gives each stage's jitter.
SLICER_PAIR = ("xmtail", "xminp", "xminn", "xmbleed")
LINE_STAGE = ("xi2", "xs2")

# Inverting stages of a chain: the input gate, 32 loaded stages and the output driver
LINE_STAGES = 34
INTEGRATION_DROP = 0.35
SLICER_NOISE_STOP = 200e9
NOISE_CLOCK = 2e-9
# The line's eighth stage switches at least twice within 5 ns at ss_hot, where the sixteenth had
# switched once by 4.2 ns.
NOISE_TRAN_STOP = 5e-9


def subckt_devices(netlist_text, subckt, names):
    """The lines of the named devices inside one subcircuit of a netlist, in the order of NAMES."""
    lines = {}
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == subckt
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0] in names:
            lines[fields[0]] = line.split(";")[0].strip()
    missing = [name for name in names if name not in lines]
    if missing:
        raise spice.SpiceError(f"subcircuit {subckt} has no " + ", ".join(missing))
    return [lines[name] for name in names]


def renamed(line, name, nodes):
    """A device line under a new name with its first nodes replaced."""
    fields = line.split()
    return " ".join([name, *nodes, *fields[1 + len(nodes):]])


def noise_deck(corner, netlist_text=None):
    """Receiver, slicer pair, clock receiver and a line stage at balance, and the slicer and line transients."""
    vdd = corner.vdd
    text = corner.netlist.read_text() if netlist_text is None else netlist_text
    pair = "\n".join(subckt_devices(text, "slicer", SLICER_PAIR))
    stage, load = subckt_devices(text, "deskew_chain", LINE_STAGE)
    ones = " ".join(["en"] * CODE_BITS)
    return f"""* rawhide-bond receiver noise at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}
vvref_src vref_src 0 0.6
rvref vref_src vref 5k
cvref vref 0 2p
xtie_en en vdd_bench 0 sg13g2_tiehi
xtie_zero zero vdd_bench 0 sg13g2_tielo

* receiver behind the driver's 50 ohm halves, slicers in reset as its load
vlp linep 0 dc 0.6 ac 1
vln linen 0 dc 0.6
rlp linep rxp 50
rln linen rxn 50
xpad_rx rxp rxn pads
xrxfe rxp rxn en vref fe_p fe_n vdd_rxfe 0 rxfe
xslicer_e fe_p fe_n zero qe qe_b vdd_slicer 0 slicer
xslicer_o fe_p fe_n zero qo qo_b vdd_slicer 0 slicer

* clock receiver with its pads 1 mV apart and its lines as load
vcp clinep 0 dc 0.6005 ac 1
vcn clinen 0 dc 0.5995
rcp clinep frxp 50
rcn clinen frxn 50
xpad_frx frxp frxn pads
xclkrx frxp frxn en vref ckp ckn vdd_clkrx 0 clkrx
xlines ckp ckn vdd_bench 0 deskew_load lines=17

* slicer pair in evaluate, its gates set to the receiver's output after the first operating point
.subckt noise_slicer_pair inp inn clk dn dp vdd vss
{pair}
.ends noise_slicer_pair
vbias_p bias_p 0 0.6
vbias_n bias_n 0 0.6
vsig pair_p bias_p dc 0 ac 1
vhold hold 0 {vdd - INTEGRATION_DROP / 2:.4f}
vsense_n hold pair_dn 0
vsense_p hold pair_dp 0
xpair pair_p bias_n vdd_slicer pair_dn pair_dp vdd_slicer 0 noise_slicer_pair
hsense_n sense_n 0 vsense_n 1k
hsense_p sense_p 0 vsense_p 1k

* line stage at the trip point of its own copy, with its load switched in and the next stage
xtrip trip trip vdd_deskew 0 {" ".join(stage.split()[5:])}
vtrip trip_dc 0 0.6
vstage stage_in trip_dc dc 0 ac 1
{renamed(stage, "xstage", ["stage_in", "stage_out", "vdd_deskew", "0"])}
{renamed(load, "xstage_load", ["stage_out", "en", "zero", "vdd_deskew", "0"])}
{renamed(stage, "xstage_next", ["stage_out", "stage_next", "vdd_deskew", "0"])}

.control
{POWER_UP}
op
let bias_p_dc = v(fe_p)
let bias_n_dc = v(fe_n)
let trip_v = v(trip)
echo "slicer_bias_p_v = $&bias_p_dc"
echo "slicer_bias_n_v = $&bias_n_dc"
alter vbias_p = $&bias_p_dc
alter vbias_n = $&bias_n_dc
alter vtrip = $&trip_v
ac dec 20 {NOISE_START:.3g} {NOISE_STOP:.3g}
let rx_gain = abs(v(fe_p, fe_n) / v(rxp, rxn))
meas ac rx_gain_low find rx_gain at={NOISE_START:.3g}
echo "rx_gain = $&rx_gain_low"
noise v(fe_p, fe_n) vlp dec 20 {NOISE_START:.3g} {NOISE_STOP:.3g}
setplot noise2
echo "rx_output_noise_v = $&onoise_total"
noise v(xclkrx.s2p, xclkrx.s2n) vcp dec 20 {NOISE_START:.3g} {NOISE_STOP:.3g}
setplot noise4
echo "clock_stage_noise_v = $&onoise_total"
noise v(sense_p, sense_n) vsig dec 20 {NOISE_START:.3g} {SLICER_NOISE_STOP:.3g}
setplot noise5
wrdata slicer_noise.txt inoise_spectrum
noise v(stage_out) vstage dec 20 {NOISE_START:.3g} {SLICER_NOISE_STOP:.3g}
setplot noise8
echo "line_stage_noise_v = $&onoise_total"
.endc
.end
"""


def edges_deck(corner, bias_p, bias_n, netlist_text=None):
    """A slicer clocked on the receiver's balanced output, and a line at code 127 on a 1 GHz clock."""
    vdd = corner.vdd
    ones = " ".join(["en"] * CODE_BITS)
    return f"""* rawhide-bond slicer integration and line edges at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}
xtie_en en vdd_bench 0 sg13g2_tiehi

* slicer on the receiver's output common mode
vbias_p bias_p 0 {bias_p:.6f}
vbias_n bias_n 0 {bias_n:.6f}
vclk_t clk_t_src 0 pulse(0 {vdd} {NOISE_CLOCK:.4e} 30p 30p 470p 1n)
xclk_t clk_t clk_t_src vdd_bench 0 sg13g2_buf_4
xslicer_t bias_p bias_n clk_t qt qt_b vdd_slicer 0 slicer

* line at code 127
vline_p line_p_src 0 pulse(0 {vdd} {NOISE_CLOCK:.4e} 40p 40p 460p 1n)
vline_n line_n_src 0 pulse({vdd} 0 {NOISE_CLOCK:.4e} 40p 40p 460p 1n)
xline_p line_p line_p_src vdd_bench 0 sg13g2_buf_4
xline_n line_n line_n_src vdd_bench 0 sg13g2_buf_4
xline_t line_p line_n {ones} en line_e line_o vdd_deskew 0 deskew

.save v(clk_t) v(xslicer_t.dn) v(xslicer_t.dp) v(xline_t.xeven.n8)
.tran 5p {NOISE_TRAN_STOP:.4e} 0 10e-12
.control
{POWER_UP}
run
write edges.raw
.endc
.end
"""


def integration_time(time, clock, drain_n, drain_p, vdd, drop=INTEGRATION_DROP, start=NOISE_CLOCK):
    """Time from the slicer clock's first rising edge to the drains' common mode falling by DROP."""
    time, clock, drain_n, drain_p = datapath.finite_traces(time, clock=clock, drain_n=drain_n, drain_p=drain_p)
    edges = clockpath.crossings(time, clock, vdd / 2, True)
    edges = edges[edges >= start - 0.2e-9]
    if not len(edges):
        raise datapath.SamplingError("the slicer clock never rises in the noise run")
    common = 0.5 * (np.asarray(drain_n, dtype=float) + np.asarray(drain_p, dtype=float))
    level = float(np.interp(edges[0], time, common))
    ends = clockpath.crossings(time, common, level - drop, False)
    ends = ends[ends > edges[0]]
    if not len(ends):
        raise datapath.SamplingError(f"the slicer's drains never fall by {drop} V")
    return float(ends[0] - edges[0])


def window_noise(frequency, density, window):
    """Rms of a noise density (V per root Hz) seen through an integrator of WINDOW seconds, normalised to unity gain."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or not (np.all(np.diff(frequency) > 0) and np.all(np.isfinite(density))):
        raise spice.SpiceError("the noise spectrum is empty, out of order or not finite")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def read_spectrum(path):
    """Frequency and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"missing noise spectrum {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise spice.SpiceError(f"garbled noise spectrum {path}: {exc}") from exc
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise spice.SpiceError(f"noise spectrum {path} holds no columns")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"noise spectrum {path} holds {np.count_nonzero(~np.isfinite(data))} non-finite values")
    return data[:, 0], data[:, 1]


def noise_run(corner, workdir, netlist_text=None):
    """Noise of the receiver, the slicer, the clock receiver's second stage and a line stage, in V rms.

    ngspice gives onoise_total as the rms voltage integrated over the sweep, not its square.
    """
    workdir = Path(workdir)
    log, cpu, _ = spice.run_deck(noise_deck(corner, netlist_text), workdir, "noise")
    figures = spice.parse_figures(log)
    needed = ("rx_output_noise_v", "rx_gain", "clock_stage_noise_v", "line_stage_noise_v", "slicer_bias_p_v",
              "slicer_bias_n_v")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise spice.SpiceError("the noise run printed no " + ", ".join(missing))
    if figures["rx_gain"] <= 0.5:
        raise spice.SpiceError(f"receiver gain {figures['rx_gain']:.3g} at {NOISE_START:.3g} Hz")

    # Slicer noise over its integration window, referred to the pad
    deck = edges_deck(corner, figures["slicer_bias_p_v"], figures["slicer_bias_n_v"], netlist_text)
    _, edges_cpu, _ = spice.run_deck(deck, workdir, "edges")
    wave = spice.read_raw(workdir / "edges.raw")
    time = wave["time"]
    window = integration_time(time, wave["v(clk_t)"], wave["v(xslicer_t.dn)"], wave["v(xslicer_t.dp)"], corner.vdd)
    frequency, density = read_spectrum(workdir / "slicer_noise.txt")
    slicer_input = window_noise(frequency, density, window)

    # Line stage jitter over the stage's slew at mid-supply
    slew = mid_supply_slew(time, wave["v(xline_t.xeven.n8)"], corner.vdd)
    stage_jitter = figures["line_stage_noise_v"] / slew
    return {
        "rx_input_rms": figures["rx_output_noise_v"] / figures["rx_gain"],
        "rx_gain": figures["rx_gain"],
        "clock_stage_rms": figures["clock_stage_noise_v"],
        "slicer_input_rms": slicer_input,
        "slicer_pad_rms": slicer_input / figures["rx_gain"],
        "integration_time": window,
        "line_stage_rms": figures["line_stage_noise_v"],
        "line_slew": slew,
        "line_jitter": stage_jitter * np.sqrt(LINE_STAGES),
        "cpu_s": cpu + edges_cpu,
    }


def mid_supply_slew(time, wave, vdd, start=NOISE_CLOCK):
    """Mean absolute slope of a rail-to-rail wave at mid-supply after START, in V/s."""
    return crossing_slew(time, np.asarray(wave, dtype=float) - vdd / 2, start)
