"""Clock path delay per deskew code"""

import os
from pathlib import Path

import numpy as np

from rawhide.spice import ROOT, SpiceError, parse_figures, read_raw, run_deck

CODES = 128
PERIOD = 1e-9
EDGE = 60e-12
QUIET = 2e-9
WARMUP = 4e-9
SETTLE = 0.6e-9
SWING = 0.19
COMMON_MODE = 0.6
NEIGHBOURS = 16

# Code windows
# After a code change only an edge that reaches the first load of the highest changed bit after
# SETTLE sees the new code everywhere, so a window holds SETTLE, one clock period for an edge of
# each chain to arrive and the stages behind that load. STAGE_DELAY is the slowest loaded stage
# of each process with some margin. Without the transistor line the entry points are unknown,
# and every window holds the whole path, PATH_DELAY.
STAGE_DELAY = {"tt": 90e-12, "ff": 65e-12, "ss": 140e-12, "sf": 120e-12, "fs": 120e-12}
PATH_DELAY = {"tt": 3.6e-9, "ff": 2.6e-9, "ss": 5.2e-9, "sf": 4.6e-9, "fs": 4.6e-9}
MARGIN = 0.05e-9

# Input node of the first stage that carries each code bit in both chains of the line, and the
# time after a code pin edge that an edge must wait before it meets that load
# At ss_hot the select lines reach 10 % of their step in 190 ps (c0) to 450 ps (c6). An edge that
# met the c3 loads 0.3 ns after the change came out 20 ps early, because the cap that has just been
# joined still shares its charge with the node, so each time holds 150 ps more.
ENTRY_NODES = {6: 0, 5: 16, 4: 24, 3: 28, 2: 30, 1: 30, 0: 30}
ENTRY_SETTLE = {6: 0.6e-9, 5: 0.55e-9, 4: 0.55e-9, 3: 0.45e-9, 2: 0.4e-9, 1: 0.35e-9, 0: 0.35e-9}
LINE_STAGES = 33
CHAINS = {"clke": "xeven", "clko": "xodd"}

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Solve the transient decks with KLU
# At tt it took 7 to 10 % less CPU than the default sparse solver on the clock path, source offset
# and sampling scan decks, with every delay within 0.25 ps. Keep it out of .noise decks, which it
# breaks.
SOLVER = ".option klu"

# Operating point figures of the receiver's input pairs
PAIRS = {"pair1": ("tail1", "xm1p"), "pair2": ("tail2", "xm2p"),
         "converter": ("xconvp.tail", "xconvp.xm1")}
BALANCE_FIGURES = tuple(f"clkrx_{pair}_{kind}" for pair in PAIRS for kind in ("tail_vds_mv", "gm_id"))
POWER_FIGURES = ("clkrx_power_mw", "deskew_power_mw")


class ClockPathError(RuntimeError):
    pass


def crossings(time, wave, level, rising):
    """Times at which WAVE crosses LEVEL in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ClockPathError("waveform and time axis differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ClockPathError(f"{np.count_nonzero(~np.isfinite(wave))} values of the waveform and "
                             f"{np.count_nonzero(~np.isfinite(time))} of its time axis are not finite")
    offset = wave - level
    if rising:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    span = offset[index + 1] - offset[index]
    return time[index] - offset[index] * (time[index + 1] - time[index]) / span


def window_bounds(start, window, count):
    """Start of each of COUNT code windows and the end of the last, for one window or a list."""
    widths = np.full(count, float(window)) if np.ndim(window) == 0 else np.asarray(window, dtype=float)
    if widths.shape != (count,):
        raise ClockPathError(f"{widths.size} windows for {count} codes")
    return start + np.concatenate([[0.0], np.cumsum(widths)])


def code_delays(pad_times, out_times, start, window, codes=CODES, settle=SETTLE,
                period=PERIOD, entry_times=None):
    """Average delay of every code window, pairing the n-th output edge with the n-th pad edge.

    CODES is the number of windows, or the list of codes stepped through, which then names them
    in errors. WINDOW and SETTLE are one value or a list of values, one for each code. Both edge
    lists must begin after the line has settled from its operating point. Only edges that enter
    after SETTLE and leave before the window ends are averaged. An edge enters at its pad time, or
    at the time given for it in the row of ENTRY_TIMES that belongs to the code.
    """
    labels = list(range(codes)) if np.ndim(codes) == 0 else list(codes)
    bounds = window_bounds(start, window, len(labels))
    pad_times = np.asarray(pad_times, dtype=float)
    out_times = np.asarray(out_times, dtype=float)
    if len(out_times) > len(pad_times):
        raise ClockPathError(f"{len(out_times)} output edges for {len(pad_times)} pad edges")
    count = len(out_times)
    delays = out_times - pad_times[:count]
    if count and delays.min() <= 0:
        raise ClockPathError("an output edge precedes its pad edge")
    if entry_times is None:
        entry_times = np.tile(pad_times, (len(labels), 1))
    entry_times = np.asarray(entry_times, dtype=float)
    if entry_times.shape != (len(labels), len(pad_times)):
        raise ClockPathError("entry times need one row for each code and one column for each pad edge")
    if np.any(entry_times[:, :count] > out_times):
        raise ClockPathError("an edge reaches a load of the line after it left the line")
    settles = np.broadcast_to(np.asarray(settle, dtype=float), (len(labels),))
    result = np.empty(len(labels))
    for index, code in enumerate(labels):
        begin, end = bounds[index], bounds[index + 1]
        chosen = (entry_times[index, :count] >= begin + settles[index]) & (out_times < end)
        if not chosen.any():
            raise ClockPathError(f"code {code}: no edge crosses the line within its window")
        spread = np.ptp(delays[chosen])
        if spread > 0.25 * period:
            raise ClockPathError(f"code {code}: delays spread over {spread * 1e12:.0f} ps")
        result[index] = delays[chosen].mean()

    # Reject a lost or extra edge
    # A missing output edge at a window boundary shifts every later pairing by one period
    # without spreading any single window, so compare each code with what the codes before it
    # give. A true jump of more than half a period, such as a weight that is far off, is followed.
    for index, code in enumerate(labels[1:], start=1):
        expected = expected_delay(labels[:index], result[:index], code)
        if abs(result[index] - expected) > 0.5 * period:
            raise ClockPathError(f"code {code}: delay {result[index] * 1e12:.0f} ps lies "
                                 f"{(result[index] - expected) * 1e12:.0f} ps from the {expected * 1e12:.0f} ps "
                                 "that the codes before it give, an edge was lost")
    return result


def expected_delay(codes, delays, code):
    """Delay of CODE from the delays already measured at CODES, to tell a true jump from a lost edge.

    With code 0 and some codes 2**k measured, a bit counts its measured weight, and a bit not yet
    measured counts its unit count times the median weight per unit of the measured bits. Without
    them the last delay stands.
    """
    table = dict(zip((int(label) for label in codes), np.asarray(delays, dtype=float)))
    bits = range(max(CODES - 1, int(code)).bit_length())
    weights = {bit: table[1 << bit] - table[0] for bit in bits if 0 in table and (1 << bit) in table}
    if not weights:
        return float(delays[-1])
    unit = float(np.median([weight / (1 << bit) for bit, weight in weights.items()]))
    return table[0] + sum(weights.get(bit, unit * (1 << bit)) for bit in bits if (int(code) >> bit) & 1)


def entry_node(previous, code):
    """Index of the chain node at which an edge meets the first load that a code change moved."""
    changed = previous ^ code
    return ENTRY_NODES[changed.bit_length() - 1] if changed else ENTRY_NODES[0]


def code_settle(previous, code):
    """Settling time of the select lines after a change from PREVIOUS to CODE."""
    changed = previous ^ code
    return ENTRY_SETTLE[changed.bit_length() - 1] if changed else ENTRY_SETTLE[0]


def code_settles(codes):
    return np.array([code_settle(codes[index - 1] if index else 0, code) for index, code in enumerate(codes)])


def code_windows(process, codes, entry=True):
    """Width of the window of each code. The line runs at code 0 before the first window."""
    try:
        stage = STAGE_DELAY[process]
        path = PATH_DELAY[process]
    except KeyError as exc:
        raise ClockPathError(f"no code window for process {process!r}") from exc
    widths = []
    for index, code in enumerate(codes):
        previous = codes[index - 1] if index else 0
        if entry:
            widths.append(code_settle(previous, code) + PERIOD + MARGIN
                          + stage * (LINE_STAGES - entry_node(previous, code)))
        else:
            widths.append(SETTLE + PERIOD + MARGIN + path)
    return np.array(widths)


def entry_probes():
    """Chain nodes that the entry times are read from."""
    nodes = sorted(set(ENTRY_NODES.values()))
    return [f"xdeskew.{chain}.n{node}" for chain in CHAINS.values() for node in nodes]


def entry_times(wave, time, chain, pad_times, codes, after, level):
    """Time at which each pad edge reaches the first load moved by each code's change.

    Every probed node falls once for each relevant pad edge, so the n-th fall after AFTER belongs
    to the n-th pad edge. Edges that never reach the node get an infinite time.
    """
    rows = []
    arrivals = {}
    for index, code in enumerate(codes):
        previous = codes[index - 1] if index else 0
        node = entry_node(previous, code)
        if node not in arrivals:
            falls = crossings(time, waveform(wave, f"v(xdeskew.{CHAINS[chain]}.n{node})"), level, False)
            falls = falls[falls > after][:len(pad_times)]
            if np.any(falls < pad_times[:len(falls)]):
                raise ClockPathError(f"{chain}: node n{node} falls before its pad edge")
            arrivals[node] = np.concatenate([falls, np.full(len(pad_times) - len(falls), np.inf)])
        rows.append(arrivals[node])
    return np.array(rows)


def waveform(wave, name):
    try:
        return np.asarray(wave[name], dtype=float)
    except KeyError as exc:
        raise ClockPathError(f"the raw file holds no {name}") from exc


def chain_delays(wave, start, window, codes, level, entry=False, warmup=0.0):
    """Delays of both chains for every code window of a clock path run.

    WAVE holds time, v(padp), v(padn), v(clke) and v(clko), and with ENTRY the probes of
    entry_probes. The clock starts WARMUP before the first window. The even chain is timed from
    the rising pad crossing and the odd chain from the falling one.
    """
    time = waveform(wave, "time")
    pad = waveform(wave, "v(padp)") - waveform(wave, "v(padn)")
    clke = waveform(wave, "v(clke)")
    clko = waveform(wave, "v(clko)")
    after = start - warmup - 0.1e-9

    # Check the polarity before the clock starts
    # With padp held below padn, clke must be low and clko high. An inverted path would
    # otherwise pass as a delay half a period longer.
    before = int(np.searchsorted(time, start - warmup - 0.2e-9))
    if before >= time.size or clke[before] > level or clko[before] < level:
        raise ClockPathError("clke must be low and clko high while padp is below padn")

    pad_rise = crossings(time, pad, 0.0, True)
    pad_fall = crossings(time, pad, 0.0, False)
    pad_rise = pad_rise[pad_rise > after]
    pad_fall = pad_fall[pad_fall > after]
    out_e = crossings(time, clke, level, True)
    out_o = crossings(time, clko, level, True)
    entry_e = entry_o = None
    if entry:
        entry_e = entry_times(wave, time, "clke", pad_rise, codes, after, level)
        entry_o = entry_times(wave, time, "clko", pad_fall, codes, after, level)
    settle = code_settles(codes) if entry else SETTLE
    delay_e = code_delays(pad_rise, out_e[out_e > after], start, window, codes, settle, entry_times=entry_e)
    delay_o = code_delays(pad_fall, out_o[out_o > after], start, window, codes, settle, entry_times=entry_o)
    return delay_e, delay_o


def phase_widths(time, wave, level, begin, end):
    """High and low times of the whole pulses of WAVE that lie between BEGIN and END."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    rises = rises[(rises >= begin) & (rises <= end)]
    falls = falls[(falls >= begin) & (falls <= end)]
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    lows = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return np.array(highs), np.array(lows)


def duty_cycle(time, wave, level, begin, end):
    """Share of the period that WAVE spends above LEVEL between BEGIN and END, in percent."""
    highs, lows = phase_widths(time, wave, level, begin, end)
    if not highs.size or not lows.size:
        raise ClockPathError(f"no whole clock period between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return 100.0 * highs.mean() / (highs.mean() + lows.mean())


def clock_figures(wave, start, window, codes, level, entry=False, warmup=0.0):
    """Duty of ckp and ckn, and the shortest high phase of each slicer clock at every code."""
    time = waveform(wave, "time")
    bounds = window_bounds(start, window, len(codes))
    delay_e, delay_o = chain_delays(wave, start, window, codes, level, entry, warmup)

    # Take the receiver duty from the first window on
    figures = {}
    for name in ("ckp", "ckn"):
        figures[f"{name}_duty_pct"] = duty_cycle(time, waveform(wave, f"v({name})"), level,
                                                 bounds[0], bounds[-1])

    # Take the slicer clock pulses that crossed the whole line at one code
    for index, code in enumerate(codes):
        for chain, delays in (("clke", delay_e), ("clko", delay_o)):
            highs, _ = phase_widths(time, waveform(wave, f"v({chain})"), level,
                                    bounds[index] + SETTLE + delays[index] - EDGE, bounds[index + 1])
            if not highs.size:
                raise ClockPathError(f"code {code}: no whole high pulse of {chain} within its window")
            figures[f"{chain}_high_ps_{code}"] = float(highs.min() * 1e12)
    figures["delay_e_ps"] = delay_e * 1e12
    figures["delay_o_ps"] = delay_o * 1e12
    return figures


def summarize(delay_e, delay_o):
    """Step, range and residual of the two chains, in ps."""
    delay_e = np.asarray(delay_e, dtype=float)
    delay_o = np.asarray(delay_o, dtype=float)
    if delay_e.shape != delay_o.shape or delay_e.size < 2:
        raise ClockPathError("the two chains need equal delay lists of two codes or more")
    if not (np.all(np.isfinite(delay_e)) and np.all(np.isfinite(delay_o))):
        raise ClockPathError("a delay is not a number")
    steps = np.concatenate([np.diff(delay_e), np.diff(delay_o)])
    return {
        "step_ps": float(np.abs(steps).max() * 1e12),
        "step_min_ps": float(steps.min() * 1e12),
        "range_ps": float(min(delay_e[-1] - delay_e[0], delay_o[-1] - delay_o[0]) * 1e12),
        "residual_ps": float(np.abs(delay_e - delay_o).max() * 1e12),
        "delay_min_ps": float(min(delay_e.min(), delay_o.min()) * 1e12),
        "delay_max_ps": float(max(delay_e.max(), delay_o.max()) * 1e12),
    }


def pad_sources(stop):
    """PWL points of both pad sources: padp below padn from the operating point, then a clock."""
    low = COMMON_MODE - SWING
    high = COMMON_MODE + SWING
    points_p = [(0.0, low)]
    time = QUIET
    level = low
    while time < stop:
        other = high if level == low else low
        points_p.append((time, level))
        points_p.append((time + EDGE, other))
        level = other
        time += PERIOD / 2
    points_n = [(t, 2 * COMMON_MODE - v) for t, v in points_p]
    return points_p, points_n


def code_source(bit, start, window, vdd, codes=None):
    """PWL points of one code bit stepping through CODES, every code by default.

    WINDOW is one width or a list of widths, one for each code.
    """
    codes = range(CODES) if codes is None else codes
    bounds = window_bounds(start, window, len(codes))
    points = [(0.0, 0.0)]
    level = 0
    for index, code in enumerate(codes):
        value = (code >> bit) & 1
        if value != level:
            time = bounds[index]
            points.append((time, level * vdd))
            points.append((time + 50e-12, value * vdd))
            level = value
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5g} {v:.5g}" for t, v in points) + ")"


def build_deck(corner, window, netlist_text=None, codes=None, probes=()):
    """Transient deck of the clock path, with PROBES saved beside the pads and slicer clocks."""
    codes = list(range(CODES)) if codes is None else list(codes)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    start = QUIET + WARMUP
    stop = window_bounds(start, window, len(codes))[-1]
    source_p, source_n = pad_sources(stop)
    saved = " ".join(["padp", "padn", "clke", "clko", *probes, "vrx#branch", "vdsk#branch"])
    lines = [
        "deskew line from pad to slicer clock pin",
        f".include {corner.header}",
        f".include {pdk / STDCELLS}",
        f".include {corner.netlist}" if netlist_text is None else netlist_text,
        f".include {ROOT / 'benches/lib/channel.spice'}",
        f".include {ROOT / 'benches/lib/deskew_load.spice'}",
        "",
        "* Shunt every node by 1 Tohm",
        "* With the code at zero every switched cap sits behind an off transmission gate, and at",
        "* sf_cold the operating point did not converge without a path to ground.",
        ".option rshunt=1e12",
        SOLVER,
        "",
        "* Supplies",
        "vrx vddrx 0 {vdd}",
        "vdsk vdddsk 0 {vdd}",
        "vaux vdd 0 {vdd}",
        "",
        "* Forwarded clock through the channel",
        f"vsp srcp 0 {pwl(source_p)}",
        f"vsn srcn 0 {pwl(source_n)}",
        "rsp srcp txp 50",
        "rsn srcn txn 50",
        "xpadtx txp txn pads",
        "xchannel txp txn padp padn channel",
        "xpadrx padp padn pads",
        "",
        "* Chip levels",
        "vrefsrc vrefsrc 0 0.6",
        "rref vrefsrc vref 5k",
        "xtierx enrx vdd 0 sg13g2_tiehi",
        "xtiedsk endsk vdd 0 sg13g2_tiehi",
        "",
        "* Receiver, spine and neighbour lines",
        "* The neighbour inputs are one instance of 16 parallel devices, because identical copies",
        "* without mismatch only repeat the same solution.",
        "xclkrx padp padn enrx vref ckp ckn vddrx 0 clkrx",
        "cw_spinep ckp 0 150f",
        "cw_spinen ckn 0 150f",
        f"xneighbours ckp ckn vdd 0 deskew_load lines={NEIGHBOURS}",
        "",
        "* Code through standard cells",
    ]
    for bit in range(7):
        lines.append(f"vcode{bit} code{bit} 0 {pwl(code_source(bit, start, window, corner.vdd, codes))}")
        lines.append(f"xcodebuf{bit} c{bit} code{bit} vdd 0 sg13g2_buf_1")
    lines += [
        "",
        "* Deskew line and slicers",
        "xdeskew ckp ckn c0 c1 c2 c3 c4 c5 c6 endsk clke clko vdddsk 0 deskew",
        "vdatap datap 0 0.77",
        "vdatan datan 0 0.75",
        "rdatap datap slicep 1k",
        "rdatan datan slicen 1k",
        "xslicee slicep slicen clke qe qeb vdd 0 slicer",
        "xsliceo slicep slicen clko qo qob vdd 0 slicer",
        "",
        ".control",
        "set filetype=binary",
        f"save {saved}",
        "optran 0 0 0 1n 400n 100n",
        f"tran 50p {stop:.5g}",
        f"meas tran rx_current avg i(vrx) from={start:.5g} to={stop:.5g}",
        f"meas tran deskew_current avg i(vdsk) from={start:.5g} to={stop:.5g}",
        f"let clkrx_mw = -1000*{corner.vdd:g}*rx_current",
        f"let deskew_mw = -1000*{corner.vdd:g}*deskew_current",
        'echo "clkrx_power_mw = $&clkrx_mw"',
        'echo "deskew_power_mw = $&deskew_mw"',
        "write clockpath.raw " + " ".join(f"v({node})" for node in ["padp", "padn", "clke", "clko", *probes]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start, stop


def balance_deck(corner, netlist_text=None):
    """Operating point of clkrx alone with both pads at the line common mode."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [
        "clock receiver at balance",
        f".include {corner.header}",
        f".include {pdk / STDCELLS}",
        f".include {corner.netlist}" if netlist_text is None else netlist_text,
        "",
        "vrx vdd 0 {vdd}",
        "",
        "* Hold the pads 1 mV apart",
        "* At exact balance the keepers sit at their metastable point, where no operating point",
        "* was found at ff_hot_low.",
        f"vlinep linep 0 {COMMON_MODE + 0.5e-3}",
        f"vlinen linen 0 {COMMON_MODE - 0.5e-3}",
        "rlinep linep padp 50",
        "rlinen linen padn 50",
        "vrefsrc vrefsrc 0 0.6",
        "rref vrefsrc vref 5k",
        "xtierx enrx vdd 0 sg13g2_tiehi",
        "xclkrx padp padn enrx vref ckp ckn vdd 0 clkrx",
        "",
        ".control",
        "optran 0 0 0 1n 400n 100n",
        "op",
    ]
    for pair, (tail, device) in PAIRS.items():
        model = f"@n.xclkrx.{device}.nsg13_lv_nmos"
        lines += [
            f"let {pair}_vds = 1000*v(xclkrx.{tail})",
            f"let {pair}_gm_id = {model}[gm]/{model}[ids]",
            f'echo "clkrx_{pair}_tail_vds_mv = ${pair}_vds"'.replace("$", "$&"),
            f'echo "clkrx_{pair}_gm_id = ${pair}_gm_id"'.replace("$", "$&"),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_balance(corner, workdir, netlist_text=None):
    """Tail voltage and gm/Id of every clkrx input pair, and the CPU seconds of that run."""
    log, cpu, _ = run_deck(balance_deck(corner, netlist_text), workdir, "balance")
    figures = parse_figures(log)
    missing = [name for name in BALANCE_FIGURES if name not in figures]
    if missing:
        raise SpiceError("ngspice printed no " + ", ".join(missing))
    return {name: figures[name] for name in BALANCE_FIGURES}, cpu


def run_transient(corner, workdir, window, netlist_text, codes, probes=()):
    """Run the clock path deck and return its waveforms, power figures, start and CPU seconds."""
    deck, start, stop = build_deck(corner, window, netlist_text, codes, probes)
    print(f"clockpath: {corner.name}, {len(codes)} codes, windows of {np.min(window) * 1e9:.2f} to "
          f"{np.max(window) * 1e9:.2f} ns, {stop * 1e9:.0f} ns", flush=True)
    log, cpu, _ = run_deck(deck, workdir, "clockpath")
    print(f"clockpath: ngspice done, {cpu:.0f} CPU seconds", flush=True)
    figures = parse_figures(log)
    missing = [name for name in POWER_FIGURES if name not in figures]
    if missing:
        raise SpiceError("ngspice printed no " + ", ".join(missing))
    wave = read_raw(Path(workdir) / "clockpath.raw")
    return wave, {name: figures[name] for name in POWER_FIGURES}, start, cpu


def transistor_line(corner, netlist_text=None):
    """True when the netlist holds the transistor deskew line, whose chain nodes can be probed."""
    text = corner.netlist.read_text() if netlist_text is None else netlist_text
    return ".subckt deskew_chain" in text.lower()


def process_of(corner):
    return corner.process or corner.name[:2]


def measure_clock_path(corner, workdir, netlist_text=None, codes=None):
    """Run the clock path at CORNER in WORKDIR and return its delays and figures.

    CODES lists the codes to step through, every code by default; the delays follow its order.
    NETLIST_TEXT, when given, replaces the corner's netlist file, so that stand-ins can be used.
    """
    codes = list(range(CODES)) if codes is None else list(codes)
    if not codes or min(codes) < 0 or max(codes) >= CODES:
        raise ClockPathError(f"codes must lie in 0 to {CODES - 1}")

    # Take the receiver pairs at balance
    # The transient holds the pads apart from time zero, so that no clock net starts at mid-rail.
    balance, cpu_balance = run_balance(corner, workdir, netlist_text)

    entry = transistor_line(corner, netlist_text)
    window = code_windows(process_of(corner), codes, entry)
    probes = entry_probes() if entry else ()
    wave, power, start, cpu = run_transient(corner, workdir, window, netlist_text, codes, probes)
    delay_e, delay_o = chain_delays(wave, start, window, codes, corner.vdd / 2, entry, WARMUP)
    result = {"codes": codes, "delay_e_ps": delay_e * 1e12, "delay_o_ps": delay_o * 1e12,
              "cpu_s": cpu + cpu_balance, "cpu_transient_s": cpu, "cpu_balance_s": cpu_balance}
    result.update(summarize(delay_e, delay_o))
    result.update(balance)
    result.update(power)
    return result


def measure_clock_duty(corner, workdir, netlist_text=None, codes=(0, CODES - 1)):
    """Duty of ckp and ckn and the high phase of both slicer clocks at each of CODES."""
    codes = list(codes)
    balance, cpu_balance = run_balance(corner, workdir, netlist_text)

    # Hold the whole path in each window and one period more, so that two pulses or more cross
    # the line at each code
    window = code_windows(process_of(corner), codes, entry=False) + PERIOD
    wave, power, start, cpu = run_transient(corner, workdir, window, netlist_text, codes, ("ckp", "ckn"))
    result = clock_figures(wave, start, window, codes, corner.vdd / 2, warmup=WARMUP)
    result.update(balance)
    result.update(power)
    result.update({"codes": codes, "cpu_s": cpu + cpu_balance, "cpu_transient_s": cpu,
                   "cpu_balance_s": cpu_balance})
    return result
