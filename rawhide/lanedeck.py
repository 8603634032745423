"""Lane decks"""

import os
from pathlib import Path

import numpy as np

from rawhide import clockpath, measure, spice, stimulus
from rawhide.spice import ROOT

BLOCK_SUPPLIES = ["txclk", "ser8", "txdrv", "rxfe", "slicer", "demux", "clkrx", "deskew"]
NEIGHBOURS = 16
CODE_BITS = 7

# Start every lane-level deck from a supply-ramped transient operating point
# Nodes held only by leakage (ser8's dynamic nodes, unselected deskew loads, the slicer tails)
# left gmin and source stepping without a solution at sf_cold. A 400 ns transient with a 100 ns
# supply ramp and no stepping finds the same physical power-up at every corner. Its step is
# 200 ps: with 1 ns the lane at tt stopped with "timestep too small", and 200 ps takes two thirds
# of the iterations of 100 ps and reaches the same operating point within 2 mV at the five
# corners, apart from one dynamic node of ser8.
POWER_UP = "optran 0 0 0 200p 400n 100n"

# Solver and longest step of the lane transient
# KLU gives the same waveforms as the default solver and factors the lane's 6943 equations faster
# (the lane has no .noise and no HBT). The header's reltol=1e-4 stays. At tt, 1e-3 moved the
# slicer clocks by 7.9 and 8.8 ps and the trained code from 68 to 65 (the output common mode only
# by 0.03 mV), and 3e-4 held every lane row within a tenth of its margin but moved the deskew
# bench's rule error by 0.43 of its margin. The longest step is 50 ps: the step control keeps the
# steps near the edges far shorter, and over a 20 ns run at tt (40 bits) it took the transient
# from 247 to 181 CPU seconds with every slicer clock, word clock and ck250 edge within 0.46 ps
# and the driver's common mode within 0.01 mV of 20 ps.
LANE_OPTIONS = ".options klu"
LANE_TMAX = 50e-12


def stdcell_library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def includes(corner, netlist_text=None):
    """Header, cells, standard cells and bench libraries of a lane-level deck."""
    lines = [f".include {corner.header}"]
    if netlist_text is None:
        lines.append(f".include {corner.netlist}")
    else:
        lines.append(netlist_text)
    lines += [f".include {stdcell_library()}",
              f".include {ROOT / 'benches' / 'lib' / 'channel.spice'}",
              f".include {ROOT / 'benches' / 'lib' / 'deskew_load.spice'}"]
    return "\n".join(lines)


def clock_sources(vdd, por_release=3e-9):
    """Chip-side clock, reset, reference and enable, each through a real source impedance."""
    return f"""
* local clock and reset
* ck1gb starts high, so that no flop of ser8 sees both clocks low at the operating point.
vck1g_src ck1g_src 0 pulse(0 {vdd} 200p 40p 40p 460p 1n)
vck1gb_src ck1gb_src 0 pulse({vdd} 0 200p 40p 40p 460p 1n)
xck1g ck1g ck1g_src vdd_bench 0 sg13g2_buf_4
xck1gb ck1gb ck1gb_src vdd_bench 0 sg13g2_buf_4
vpor_src por_src 0 pwl(0 {vdd} {por_release:.4e} {vdd} {por_release + 50e-12:.4e} 0)
xpor por por_src vdd_bench 0 sg13g2_buf_2

* reference and enables
vvref_src vref_src 0 0.6
rvref vref_src vref 5k
cvref vref 0 2p
xtie_one one vdd_bench 0 sg13g2_tiehi
xtie_zero zero vdd_bench 0 sg13g2_tielo
xtie_en en vdd_bench 0 sg13g2_tiehi
"""


def supplies(vdd):
    lines = ["* block supplies"]
    for name in BLOCK_SUPPLIES + ["fwd", "bench"]:
        lines.append(f"vsup_{name} vdd_{name} 0 {vdd}")
    return "\n".join(lines)


def transmit_clock():
    return """
* transmit clock
xtxclk ck1g ck1gb por ck500 ck500b ck250 ck250b ck125 vdd_txclk 0 txclk
xtree125 ck125_tree ck125 vdd_bench 0 sg13g2_buf_4
cw_ck125 ck125 0 50f"""


def forwarded_clock():
    clock_bits = " ".join("one" if bit % 2 == 0 else "zero" for bit in range(stimulus.WORD_BITS))
    return f"""
* forwarded clock serialiser, driver and channel
xser8_fwd {clock_bits} ck1g ck1gb ck500 ck500b ck250 ck250b fser_p fser_n vdd_fwd 0 ser8
xtxdrv_fwd fser_p fser_n en vref ftxp ftxn vdd_fwd 0 txdrv
xpad_ftx ftxp ftxn pads
xchannel_fwd ftxp ftxn frxp frxn channel
xpad_frx frxp frxn pads"""


def clock_receiver():
    lines = ["", "* clock receiver and neighbour lanes",
             "xclkrx frxp frxn en vref ckp ckn vdd_clkrx 0 clkrx"]
    for index in range(NEIGHBOURS):
        lines.append(f"xneighbour{index} ckp ckn vdd_bench 0 deskew_load")

    # Estimate the clock spine to 17 lanes as 1 mm of wire on each output
    lines += ["cw_spine_p ckp 0 150f", "cw_spine_n ckn 0 150f"]
    return "\n".join(lines)


def receiver():
    lines = ["""
* receiver
xrxfe rxp rxn en vref fe_p fe_n vdd_rxfe 0 rxfe
xslicer_e fe_p fe_n clke qe qe_b vdd_slicer 0 slicer
xslicer_o fe_p fe_n clko qo qo_b vdd_slicer 0 slicer
xdemux qe qo clke clko por r0 r1 r2 r3 r4 r5 r6 r7 rck250 vdd_demux 0 demux

* logic capture
xcapture_ck rck_logic rck250 vdd_bench 0 sg13g2_buf_4
cw_rck250 rck250 0 30f"""]

    # Load each demultiplexer output with a flip-flop's D input; the bench samples them itself
    for bit in range(stimulus.WORD_BITS):
        lines.append(f"xcapture{bit} r{bit}_load r{bit} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"cw_r{bit} r{bit} 0 10f")
    return "\n".join(lines)


def driven_receiver(points_p, points_n):
    """rxfe, both slicers and the demultiplexer driven through the channel from PWL points."""
    return f"""* data edges behind 50 ohm per side and the channel
vsrc_p src_p 0 {clockpath.pwl(points_p)}
vsrc_n src_n 0 {clockpath.pwl(points_n)}
rsrc_p src_p txp 50
rsrc_n src_n txn 50
xpad_tx txp txn pads
xchannel txp txn rxp rxn channel
xpad_rx rxp rxn pads

* receiver, slicers and demultiplexer as in the lane
xrxfe rxp rxn en vref fe_p fe_n vdd_rxfe 0 rxfe
xslicer_e fe_p fe_n clke qe qe_b vdd_slicer 0 slicer
xslicer_o fe_p fe_n clko qo qo_b vdd_slicer 0 slicer
xdemux qe qo clke clko por r0 r1 r2 r3 r4 r5 r6 r7 rck250 vdd_demux 0 demux

.save v(rxp) v(rxn) v(clke) v(clko) v(qe) v(qe_b) v(qo) v(qo_b)"""


def txclk_deck(corner, stop=24e-9, netlist_text=None, power_up=None):
    """txclk alone with the lane's sources, to find the word clock's edges."""
    vdd = corner.vdd
    return f"""* rawhide-bond txclk phase at {corner.name}
{includes(corner, netlist_text)}
{supplies(vdd)}
{clock_sources(vdd)}
{transmit_clock()}
.save v(ck250) v(ck125)
.tran 10p {stop:.4e}
.control
{power_up or POWER_UP}
run
write txclk_phase.raw
.endc
.end
"""


def word_clock_edges(corner, workdir, netlist_text, count, power_up=None):
    """Rising edges of the logic's word clock from a short txclk run, and its CPU seconds."""
    _, cpu, _ = spice.run_deck(txclk_deck(corner, netlist_text=netlist_text, power_up=power_up), workdir,
                               "txclk_phase")
    wave = spice.read_raw(Path(workdir) / "txclk_phase.raw")
    times, directions = measure.crossings(wave["time"], wave["v(ck250)"], level=corner.vdd / 2)
    rising = times[directions > 0]
    rising = rising[rising > 6e-9]
    if len(rising) < 3:
        raise spice.SpiceError("txclk phase: the word clock does not run")
    period = np.diff(rising)
    if np.any(np.abs(period - stimulus.WORD_PERIOD) > 20e-12):
        raise spice.SpiceError(f"txclk phase: ck250 period {period * 1e9} ns")
    return rising[0] + stimulus.WORD_PERIOD * np.arange(count), cpu


def code_pwl(code, steps, bit, vdd, edge=50e-12):
    """PWL points of code pin BIT, starting at CODE and moving to each (time, code) of STEPS."""
    points = [(0.0, ((code >> bit) & 1) * vdd)]
    level = (code >> bit) & 1
    last = 0.0
    for time, value in steps:
        if not 0 <= value < 2 ** CODE_BITS:
            raise ValueError(f"code {value} lies outside 0 to {2 ** CODE_BITS - 1}")
        if time <= last + edge:
            raise ValueError(f"code step at {time * 1e9:.3f} ns is not after the one before")
        last = time
        value = (value >> bit) & 1
        if value == level:
            continue
        points.append((time, level * vdd))
        points.append((time + edge, value * vdd))
        level = value
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def code_pins(code, steps, vdd):
    """Deskew code pins: tie cells at CODE, or PWL sources behind buffers that step through STEPS."""
    if not steps:
        return "", " ".join("one" if (code >> bit) & 1 else "zero" for bit in range(CODE_BITS))
    lines = ["", "* deskew code steps"]
    for bit in range(CODE_BITS):
        lines.append(f"vcode{bit} code{bit}_src 0 pwl({code_pwl(code, steps, bit, vdd)})")
        lines.append(f"xcode{bit} code{bit} code{bit}_src vdd_bench 0 sg13g2_buf_2")
    return "\n".join(lines), " ".join(f"code{bit}" for bit in range(CODE_BITS))


def lane_deck(corner, sequence, launch_edges, code, stop, netlist_text=None, tmax=None, code_steps=()):
    """The whole transistor lane: data path, forwarded clock path and 16 neighbour loads.

    CODE_STEPS holds (time, code) pairs to which the deskew code moves during the run.
    """
    vdd = corner.vdd
    out = [f"* rawhide-bond lane at {corner.name}", includes(corner, netlist_text),
           supplies(vdd), clock_sources(vdd), transmit_clock(), "", "* logic words"]
    for bit in range(stimulus.WORD_BITS):
        pwl = stimulus.word_pwl(sequence, bit, launch_edges, vdd)
        out.append(f"vword{bit} word{bit}_src 0 pwl({pwl})")
        out.append(f"xword{bit} d{bit} word{bit}_src vdd_bench 0 sg13g2_buf_2")
        out.append(f"cw_d{bit} d{bit} 0 20f")

    data_bits = " ".join(f"d{bit}" for bit in range(stimulus.WORD_BITS))
    out.append(f"""
* data serialiser, driver and channel
xser8 {data_bits} ck1g ck1gb ck500 ck500b ck250 ck250b ser_p ser_n vdd_ser8 0 ser8
xtxdrv ser_p ser_n en vref txp txn vdd_txdrv 0 txdrv
xpad_tx txp txn pads
xchannel txp txn rxp rxn channel
xpad_rx rxp rxn pads""")
    out += [forwarded_clock(), receiver(), clock_receiver()]

    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} lies outside 0 to {2 ** CODE_BITS - 1}")
    sources, code_bits = code_pins(code, code_steps, vdd)
    steps = "".join(f", {value} at {time * 1e9:.2f} ns" for time, value in code_steps)
    out.append(f"""{sources}
* deskew line at code {code}{steps}
xdeskew ckp ckn {code_bits} en clke clko vdd_deskew 0 deskew""")

    saves = ["v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(ftxp)", "v(ftxn)", "v(frxp)", "v(frxn)",
             "v(clke)", "v(clko)", "v(qe)", "v(qo)", "v(rck250)", "v(rck_logic)", "v(ck250)",
             "v(vref)"]
    saves += [f"v(r{bit})" for bit in range(stimulus.WORD_BITS)]
    saves += [f"i(vsup_{name})" for name in BLOCK_SUPPLIES + ["fwd"]]
    out.append(f"""
{LANE_OPTIONS}
.save {' '.join(saves)}
.tran 10p {stop:.4e} 0 {tmax or float(LANE_TMAX):.3e}
.control
{POWER_UP}
run
write lane.raw
.endc
.end
""")
    return "\n".join(out)
