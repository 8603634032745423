"""Clock path delay per deskew code"""

import os
from pathlib import Path

import numpy as np

from rawhide.spice import ROOT, SpiceError, parse_figures, read_raw, run_deck

CODES = 128
PERIOD = 1e-9
EDGE = 60e-12
QUIET = 6e-9
SETTLE = 0.3e-9
SWING = 0.19
COMMON_MODE = 0.6

# Code windows by process
# A window must hold the settling of the code, the longest delay of the path and one clock period,
# because an edge still inside the line when the code changes sees two codes.
WINDOW = {"tt": 5e-9, "ff": 4e-9, "ss": 6.5e-9, "sf": 6e-9, "fs": 6e-9}

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class ClockPathError(RuntimeError):
    pass


def crossings(time, wave, level, rising):
    """Times at which WAVE crosses LEVEL in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ClockPathError("waveform and time axis differ in length or are empty")
    offset = wave - level
    if rising:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    span = offset[index + 1] - offset[index]
    return time[index] - offset[index] * (time[index + 1] - time[index]) / span


def code_delays(pad_times, out_times, start, window, codes=CODES, settle=SETTLE,
                period=PERIOD):
    """Average delay of every code window, pairing the n-th output edge with the n-th pad edge.

    Both edge lists must begin after the line has settled from its operating point. Only edges
    that enter after SETTLE and leave before the window ends are averaged.
    """
    pad_times = np.asarray(pad_times, dtype=float)
    out_times = np.asarray(out_times, dtype=float)
    if len(out_times) > len(pad_times):
        raise ClockPathError(f"{len(out_times)} output edges for {len(pad_times)} pad edges")
    count = len(out_times)
    delays = out_times - pad_times[:count]
    if count and delays.min() <= 0:
        raise ClockPathError("an output edge precedes its pad edge")
    result = np.empty(codes)
    for code in range(codes):
        begin = start + code * window
        end = begin + window
        chosen = (pad_times[:count] >= begin + settle) & (out_times < end)
        if not chosen.any():
            raise ClockPathError(f"code {code}: no edge crosses the line within its window")
        spread = np.ptp(delays[chosen])
        if spread > 0.25 * period:
            raise ClockPathError(f"code {code}: delays spread over {spread * 1e12:.0f} ps")
        result[code] = delays[chosen].mean()

    # Reject a lost or extra edge
    # A missing output edge at a window boundary shifts every later pairing by one period
    # without spreading any single window, so look for the jump between codes.
    jumps = np.abs(np.diff(result))
    if jumps.size and jumps.max() > 0.5 * period:
        code = int(jumps.argmax()) + 1
        raise ClockPathError(f"code {code}: delay jumps by {jumps.max() * 1e12:.0f} ps, an edge was lost")
    return result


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


def window_for(corner):
    try:
        return WINDOW[corner.process or corner.name[:2]]
    except KeyError as exc:
        raise ClockPathError(f"no code window for process {corner.process!r}") from exc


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
    """PWL points of one code bit stepping through CODES, every code by default."""
    codes = range(CODES) if codes is None else codes
    points = [(0.0, 0.0)]
    level = 0
    for index, code in enumerate(codes):
        value = (code >> bit) & 1
        if value != level:
            time = start + index * window
            points.append((time, level * vdd))
            points.append((time + 50e-12, value * vdd))
            level = value
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5g} {v:.5g}" for t, v in points) + ")"


def build_deck(corner, window, netlist_text=None, codes=None):
    codes = list(range(CODES)) if codes is None else list(codes)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    start = QUIET
    stop = start + len(codes) * window
    source_p, source_n = pad_sources(stop)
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
        "xclkrx padp padn enrx vref ckp ckn vddrx 0 clkrx",
        "cw_spinep ckp 0 150f",
        "cw_spinen ckn 0 150f",
    ]
    for k in range(16):
        lines.append(f"xneighbour{k} ckp ckn vdd 0 deskew_load")
    lines += ["", "* Code through standard cells"]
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
        f"tran 50p {stop:.5g}",
        f"meas tran rx_current avg i(vrx) from={start:.5g} to={stop:.5g}",
        f"meas tran deskew_current avg i(vdsk) from={start:.5g} to={stop:.5g}",
        f"let clkrx_mw = -1000*{corner.vdd:g}*rx_current",
        f"let deskew_mw = -1000*{corner.vdd:g}*deskew_current",
        'echo "clkrx_power_mw = $&clkrx_mw"',
        'echo "deskew_power_mw = $&deskew_mw"',
        "write clockpath.raw v(padp) v(padn) v(clke) v(clko)",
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
        f"vline line 0 {COMMON_MODE}",
        "rlinep line padp 50",
        "rlinen line padn 50",
        "vrefsrc vrefsrc 0 0.6",
        "rref vrefsrc vref 5k",
        "xtierx enrx vdd 0 sg13g2_tiehi",
        "xclkrx padp padn enrx vref ckp ckn vdd 0 clkrx",
        "",
        ".control",
        "op",
        "let tail1_vds_mv = 1000*v(xclkrx.tail1)",
        "let tail2_vds_mv = 1000*v(xclkrx.tail2)",
        "let pair1_gm_id = @n.xclkrx.xm1p.nsg13_lv_nmos[gm]/@n.xclkrx.xm1p.nsg13_lv_nmos[ids]",
        "let pair2_gm_id = @n.xclkrx.xm2p.nsg13_lv_nmos[gm]/@n.xclkrx.xm2p.nsg13_lv_nmos[ids]",
        'echo "clkrx_tail1_vds_mv = $&tail1_vds_mv"',
        'echo "clkrx_tail2_vds_mv = $&tail2_vds_mv"',
        'echo "clkrx_pair1_gm_id = $&pair1_gm_id"',
        'echo "clkrx_pair2_gm_id = $&pair2_gm_id"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    log, cpu_balance, _ = run_deck(balance_deck(corner, netlist_text), workdir, "balance")
    balance = parse_figures(log)

    window = window_for(corner)
    deck, start, stop = build_deck(corner, window, netlist_text, codes)
    print(f"clockpath: {corner.name}, {len(codes)} codes of {window * 1e9:g} ns, {stop * 1e9:.0f} ns",
          flush=True)
    log, cpu, _ = run_deck(deck, workdir, "clockpath", timeout=5400)
    print(f"clockpath: ngspice done, {cpu:.0f} CPU seconds", flush=True)
    cpu += cpu_balance
    figures = dict(balance, **parse_figures(log))
    wanted = ("clkrx_tail1_vds_mv", "clkrx_tail2_vds_mv", "clkrx_pair1_gm_id",
              "clkrx_pair2_gm_id", "clkrx_power_mw", "deskew_power_mw")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SpiceError("ngspice printed no " + ", ".join(missing))
    wave = read_raw(Path(workdir) / "clockpath.raw")
    time = wave["time"]
    pad = wave["v(padp)"] - wave["v(padn)"]
    level = corner.vdd / 2
    after = start - 0.1e-9

    # Check the polarity before the clock starts
    # With padp held below padn, clke must be low and clko high. An inverted path would
    # otherwise pass as a delay half a period longer.
    before = int(np.searchsorted(time, start - 0.2e-9))
    if wave["v(clke)"][before] > level or wave["v(clko)"][before] < level:
        raise ClockPathError("clke must be low and clko high while padp is below padn")

    pad_rise = crossings(time, pad, 0.0, True)
    pad_fall = crossings(time, pad, 0.0, False)
    out_e = crossings(time, wave["v(clke)"], level, True)
    out_o = crossings(time, wave["v(clko)"], level, True)
    delay_e = code_delays(pad_rise[pad_rise > after], out_e[out_e > after], start, window,
                          len(codes))
    delay_o = code_delays(pad_fall[pad_fall > after], out_o[out_o > after], start, window,
                          len(codes))
    result = {"codes": codes, "delay_e_ps": delay_e * 1e12, "delay_o_ps": delay_o * 1e12,
              "cpu_s": cpu}
    result.update(summarize(delay_e, delay_o))
    result.update({name: figures[name] for name in wanted})
    return result
