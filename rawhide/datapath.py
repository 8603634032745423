"""Receiver sampling instant"""

import numpy as np

from rawhide import lanedeck, measure, spice

CLOCK_EDGE = 3e-9
SWING = 0.125


def _deck(corner, step_time, netlist_text=None):
    vdd = corner.vdd
    low, high = 0.6 - SWING, 0.6 + SWING
    return f"""* rawhide-bond receiver sampling instant at {corner.name}
{lanedeck.includes(corner, netlist_text)}
{lanedeck.supplies(vdd)}
xtie_en en vdd_bench 0 sg13g2_tiehi
xtie_zero zero vdd_bench 0 sg13g2_tielo
vvref_src vref_src 0 0.6
rvref vref_src vref 5k
cvref vref 0 2p

* data step behind 50 ohm per side and the channel
vsrc_p src_p 0 pwl(0 {low} {step_time:.5e} {low} {step_time + 60e-12:.5e} {high})
vsrc_n src_n 0 pwl(0 {high} {step_time:.5e} {high} {step_time + 60e-12:.5e} {low})
rsrc_p src_p txp 50
rsrc_n src_n txn 50
xpad_tx txp txn pads
xchannel txp txn rxp rxn channel
xpad_rx rxp rxn pads

* receiver with both slicers
xrxfe rxp rxn en vref fe_p fe_n vdd_rxfe 0 rxfe
vclk_src clk_src 0 pwl(0 0 {CLOCK_EDGE - 200e-12:.5e} 0 {CLOCK_EDGE - 160e-12:.5e} {vdd})
xclk_drive clk_mid clk_src vdd_bench 0 sg13g2_buf_2
xclk_pin clk clk_mid vdd_bench 0 sg13g2_buf_4
xslicer_e fe_p fe_n clk q q_b vdd_slicer 0 slicer
xslicer_o fe_p fe_n zero qo qo_b vdd_slicer 0 slicer
cw_q q 0 5f
cw_qo qo 0 5f

.save v(rxp) v(rxn) v(clk) v(q) v(q_b)
.tran 2p {CLOCK_EDGE + 900e-12:.5e} 0 5p
.control
run
write datapath.raw
.endc
.end
"""


def _decide(corner, step_time, workdir, netlist_text=None):
    _, cpu, _ = spice.run_deck(_deck(corner, step_time, netlist_text), workdir, "datapath")
    wave = spice.read_raw(workdir / "datapath.raw")
    time = wave["time"]
    vdd = corner.vdd
    clock_times, directions = measure.crossings(time, wave["v(clk)"], level=vdd / 2)
    rising = clock_times[directions > 0]
    if len(rising) != 1:
        raise spice.SpiceError(f"datapath: expected one clock edge, found {len(rising)}")
    pad_times, _ = measure.crossings(time, wave["v(rxp)"] - wave["v(rxn)"], level=0.0)
    if len(pad_times) != 1:
        raise spice.SpiceError(f"datapath: expected one pad crossing, found {len(pad_times)}")
    # Count a decision still open 800 ps after the edge as missed
    # Steps within a fraction of a ps of the trip point leave the latch metastable, and the
    # bisection only needs to know on which side of the trip point the step fell.
    settle = rising[0] + 800e-12
    q = float(np.interp(settle, time, wave["v(q)"]))
    q_b = float(np.interp(settle, time, wave["v(q_b)"]))
    seen = q - q_b > 0.5 * vdd
    return seen, rising[0], pad_times[0], cpu


def sampling_instant(corner, workdir, netlist_text=None, steps=12):
    """Delay from the pad crossing of a data edge to the slicer clock edge that just sees it.

    The data step is moved by bisection until the slicer's decision flips; at that point the pad
    crossing is the slicer's sampling instant referred to the pad. Returns seconds and CPU.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    early = CLOCK_EDGE - 900e-12
    late = CLOCK_EDGE + 300e-12
    cpu_total = 0.0
    seen_early, clock_edge, pad_crossing, cpu = _decide(corner, early, workdir, netlist_text)
    cpu_total += cpu
    seen_late, *_, cpu = _decide(corner, late, workdir, netlist_text)
    cpu_total += cpu
    if not seen_early or seen_late:
        raise spice.SpiceError("datapath: the decision does not flip between the search ends")

    # Keep the latest step that the slicer still sees
    for _ in range(steps):
        middle = 0.5 * (early + late)
        seen, edge, crossing, cpu = _decide(corner, middle, workdir, netlist_text)
        cpu_total += cpu
        if seen:
            early, clock_edge, pad_crossing = middle, edge, crossing
        else:
            late = middle
    return clock_edge - pad_crossing, cpu_total
