"""Layout of the transmitter driver txdrv on IHP SG13G2, drawn with klayout.db.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/txdrv.py \
        -rd out=build/gds/txdrv.gds [-rd part=predriver]

The kit's PCells draw the devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) with the
schematic's w, l and ng; this script draws every wire, via and tap. Each part of the driver is
drawn by its own function into a cell of its own:

    txdrv_output     output stage and termination, with the tap capacitors (cells/txdrv/
                     output_stage.spice and termination.spice)
    txdrv_predriver  predriver (cells/txdrv/predriver.spice)
    txdrv_cmfb       common-mode feedback (cells/txdrv/cmfb.spice)
    txdrv_bias       bias and reference (cells/txdrv/bias.spice)

Floorplan (y up, the pad axis at x = 0):

    +--------------------------------------------------------------+  vdd ring (outer)
    |  +--------------------------------------------------------+  |  vss ring (inner)
    |  |                   txdrv_output                         |  |
    |  |   padp, padn leave at the top on Metal5                |  |
    |  +--------------------------------------------------------+  |
    |  |   channel: one Metal4 track for each net between parts |  |
    |  +-----------------+--------------------+-----------------+  |
    |  |   txdrv_bias    |  txdrv_predriver   |   txdrv_cmfb    |  |
    |  +-----------------+--------------------+-----------------+  |
    +--------------------------------------------------------------+
              en, vref       inp, inn leave at the bottom on Metal3

The output part sits on the pad axis with its two halves mirrored about it; the predriver sits
under the switches that it drives, the CMFB beside the tap and trim sources, the bias to the
side. A part brings each net that it shares with another part to its edge that faces the
channel, as a vertical stub: Metal5 on the output part (bottom edge), Metal3 on the other parts
(top edge). Its supply stubs (vdd, vss) reach its outer edge on Metal3 (output part: top edge;
other parts: bottom edge), and the rings take them. Pins of the top cell leave through the
rings on the stub's own metal. Every coordinate is in um and on the 5 nm grid.
"""

import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Cut size, space inside an array, enclosure by the metal below and by the metal above
# (SG13G2 rules V1.a/b1/c1, Vn.a/b1/c1, TV1.a/b/c/d).
VIA_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}

# Channel tracks between the parts, bottom to top, and the track pitch. Nets that run in
# matched pairs sit on neighbouring tracks.
CHANNEL_NETS = ["en", "enable_n", "gm_n", "ref_shifted", "ref_n", "ref_p",
                "trim_n", "trim_p", "tap", "gate_nn", "gate_np", "gate_pp", "gate_pn"]
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.2
RING_WIDTH = 6.0        # TopMetal1, about 0.13 ohm along a 300 um side at 6 mA
RING_SPACE = 2.0        # TM1.b is 1.64 um
PART_GAP = 4.0          # between neighbouring parts and between a part and the channel


def snap(v):
    """Round a coordinate in um to the 5 nm grid."""
    return round(v * 200) / 200


class Drawer:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.li = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def _box(self, x0, y0, x1, y1):
        return pya.Box(round(snap(min(x0, x1)) * 1000), round(snap(min(y0, y1)) * 1000),
                       round(snap(max(x0, x1)) * 1000), round(snap(max(y0, y1)) * 1000))

    def rect(self, layer, x0, y0, x1, y1):
        """One rectangle; returns it as (x0, y0, x1, y1) on the grid."""
        self.cell.shapes(self.li[layer]).insert(self._box(x0, y0, x1, y1))
        return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def pcell(self, name, params, x, y, rot=0, mirror=False):
        """One kit PCell (library SG13_dev) with its origin at (x, y); rot in quarter turns."""
        variant = self.ly.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        trans = pya.DTrans(rot, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return variant

    def label(self, metal, text, box):
        """A pin: the pin shape and its text on the metal's pin and text layers."""
        num = LAYERS[metal][0]
        self.cell.shapes(self.ly.layer(num, 2)).insert(self._box(*box))
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        text_shape = pya.Text(text, pya.Trans(pya.Vector(round(snap(x) * 1000), round(snap(y) * 1000))))
        self.cell.shapes(self.ly.layer(num, 25)).insert(text_shape)


def fill_cuts(d, layer, size, space, x0, y0, x1, y1):
    """Fill a box with a centred array of square cuts, at least one."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    sx = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    sy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = sx + i * pitch, sy + j * pitch
            d.rect(layer, cx, cy, cx + size, cy + size)


def via(d, lower, upper, x0, y0, x1, y1):
    """Stack vias from metal `lower` up to metal `upper` over one box. Every metal between
    gets the box, so the box must be wide enough for the largest cut and its enclosure
    (0.29 um up to Metal5, 1.26 um into TopMetal1, whose lines are 1.64 um at least)."""
    i0, i1 = METALS.index(lower), METALS.index(upper)
    for i in range(i0, i1):
        size, space, enc_lo, enc_hi = VIA_RULES[VIAS[i]]
        enc = max(enc_lo, enc_hi)
        fill_cuts(d, VIAS[i], size, space, x0 + enc, y0 + enc, x1 - enc, y1 - enc)
    for i in range(i0, i1 + 1):
        d.rect(METALS[i], x0, y0, x1, y1)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def mos(d, kind, w, l, ng, x, y, strap=0.6):
    """One kit transistor (kind "n" or "p") with its Activ's lower left corner at (x, y).

    Its gate fingers are joined below the Activ by a poly strap with one contact per finger
    and a Metal1 strap. Its diffusion stripes are carried up in Metal1 to two Metal2 straps
    above the Activ: "a" joins the even stripes (0, 2, ...), "b" the odd ones. Returns the
    boxes of the gate strap ("g", Metal1) and of the two straps ("a", "b", Metal2), and the
    device's outline ("box") without its straps. A PMOS gets the PCell's NWell only; its
    well tap is the caller's."""
    wf = w / ng
    d.pcell("nmos" if kind == "n" else "pmos",
            {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    pitch = l + 0.38
    gates = [x + 0.34 + k * pitch for k in range(ng)]
    d.rect("GatPoly", min(gates[0], gates[0] + l / 2 - 0.15), y - 0.48,
           max(gates[-1] + l, gates[-1] + l / 2 + 0.15), y - 0.18)
    for gx in gates:
        cx = gx + l / 2
        d.rect("Cont", cx - 0.08, y - 0.41, cx + 0.08, y - 0.25)
    gbox = d.rect("Metal1", gates[0] + l / 2 - 0.13, y - 0.46, gates[-1] + l / 2 + 0.13, y - 0.20)
    stripes = [x + 0.07 + k * pitch for k in range(ng + 1)]
    ya0 = y + wf + 0.30
    ya1 = ya0 + strap
    yb0 = ya1 + 0.30
    yb1 = yb0 + strap
    for k, sx in enumerate(stripes):
        lo, hi = (ya0, ya1) if k % 2 == 0 else (yb0, yb1)
        d.rect("Metal1", sx, y + wf - 0.1, sx + 0.16, hi)
        d.rect("Metal1", sx - 0.025, lo, sx + 0.185, hi)
        fill_cuts(d, "Via1", 0.19, 0.29, sx - 0.015, lo + 0.05, sx + 0.175, hi - 0.05)
    ea = stripes[-1 if ng % 2 == 0 else -2] + 0.185
    eb = stripes[-1 if ng % 2 == 1 else -2] + 0.185
    abox = d.rect("Metal2", stripes[0] - 0.025, ya0, max(ea, stripes[0] + 0.5), ya1)
    bbox = d.rect("Metal2", stripes[1] - 0.025, yb0, max(eb, stripes[1] + 0.5), yb1)
    outline = (snap(x), snap(y - 0.48), snap(x + 0.07 * 2 + 0.16 + ng * pitch), snap(y + wf))
    return {"g": gbox, "a": abox, "b": bbox, "box": outline}


def tap(d, kind, x0, y0, x1, y1):
    """A substrate tap (kind "p", Activ in pSD) or a well tap (kind "n", Activ in the NWell
    that the caller draws) with contacts and Metal1 over it. Returns the Metal1 box."""
    d.rect("Activ", x0, y0, x1, y1)
    if kind == "p":
        d.rect("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    fill_cuts(d, "Cont", 0.16, 0.20, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    return d.rect("Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


class Part:
    """What a part's function hands to the assembly: its cell, and its stubs by net, each a
    list of boxes in the part's own coordinates."""

    def __init__(self, cell, channel, supply, pins):
        self.cell = cell
        self.channel = channel    # net -> boxes at the edge facing the channel
        self.supply = supply      # "vdd"/"vss" -> Metal3 boxes at the outer edge
        self.pins = pins          # pin -> boxes at the outer edge (Metal3, or Metal5 for pads)


def new_part(layout, name):
    cell = layout.create_cell(name)
    return cell, Drawer(layout, cell)


def label_part(d, part, channel_metal):
    """Label a part's stubs with their nets, for the part's own LVS when it is drawn alone."""
    for net, boxes in part.channel.items():
        for box in boxes:
            d.label(channel_metal, net, box)
    for net, boxes in part.supply.items():
        for box in boxes:
            d.label("Metal3", net, box)
    for net, boxes in part.pins.items():
        for box in boxes:
            d.label("Metal5" if net.startswith("pad") else "Metal3", net, box)


# Parts ---------------------------------------------------------------------------------


def draw_output(layout, labels):
    """Output stage and termination: txdrv_output_stage and txdrv_termination."""
    cell, d = new_part(layout, "txdrv_output")
    top_edge = 113.0

    def mirrored(layer, x0, y0, x1, y1):
        d.rect(layer, x0, y0, x1, y1)
        d.rect(layer, -x1, y0, -x0, y1)

    def pad_strap(box):
        """Metal5 over a pad strap, joined by short stacks to keep Metal3 and Metal4 off it."""
        x0, y0, x1, y1 = box
        d.rect("Metal5", x0, y0, x1, y1)
        count = max(2, int((x1 - x0) / 4.0) + 1)
        for k in range(count):
            cx = x0 + 0.4 + k * (x1 - x0 - 0.8) / (count - 1)
            via(d, "Metal2", "Metal5", cx - 0.4, y0, cx + 0.4, y1)

    def landing(dev, y0, y1):
        """M1 pad under a gate strap, Via1 array and an M2 bus of the same size."""
        g = dev["g"]
        return via(d, "Metal1", "Metal2", g[0], y0, g[2], y1)

    # Place the lower sources with trim_n on the axis between the halves of source_n
    sink_top = 11.0
    trim_n = mos(d, "n", 67.5, 0.13, 9, -2.445, sink_top - 7.5, strap=1.0)
    source_n = [mos(d, "n", 104, 0.3, 26, x, sink_top - 4.0, strap=1.0) for x in (-21.425, 3.445)]
    sink_a = (11.3, 12.3)
    sink_b = (12.6, 13.6)
    via(d, "Metal2", "Metal3", -47.0, sink_a[0], 47.0, sink_a[1])
    via(d, "Metal2", "Metal3", source_n[0]["b"][0], sink_b[0], source_n[1]["b"][2], sink_b[1])

    # Join the lower_bias gates and take trim_n down to its stub
    for dev in source_n:
        landing(dev, 6.0, 6.8)
    d.rect("Metal2", source_n[0]["g"][0], 6.0, 56.8, 6.8)
    landing(trim_n, 2.5, 3.3)
    via(d, "Metal2", "Metal5", -0.4, 2.5, 0.4, 3.3)
    d.rect("Metal5", -0.4, 0.0, 0.4, 3.3)

    # Tie the substrate along the bottom and under the NMOS switches
    for y0, y1 in ((0.6, 1.2), (14.1, 14.7)):
        tap(d, "p", -47.0, y0, 61.0 if y0 < 1 else 47.0, y1)
        for x0, x1 in ((-47.0, -39.5), (39.5, 47.0)):
            via(d, "Metal1", "Metal3", x0, y0, x1, y1)
    via(d, "Metal1", "Metal3", 60.0, 0.6, 61.0, 1.2)

    # Place the NMOS switches with the pad strap above and bottom below
    nmos_switch_y = 16.4
    nmos_switches = [mos(d, "n", 70, 0.13, 14, x, nmos_switch_y, strap=1.0)
                     for x in (-18.72, 11.28)]
    for dev, sign in zip(nmos_switches, (-1, 1)):
        landing(dev, 15.4, 16.2)
        via(d, "Metal2", "Metal5", sign * 15.0 - 0.4, 15.4, sign * 15.0 + 0.4, 16.2)
        d.rect("Metal5", sign * 15.0 - 0.4, 0.0, sign * 15.0 + 0.4, 16.2)
        via(d, "Metal2", "Metal3", *dev["a"])
        pad_strap(dev["b"])
    mirrored("Metal3", 11.5, sink_b[0], 12.7, nmos_switches[1]["a"][3])
    mirrored("Metal3", 17.3, sink_b[0], 18.5, nmos_switches[1]["a"][3])

    # Place the PMOS switches in one well tied to top
    pmos_switch_y = 26.5
    pmos_switches = [mos(d, "p", 360, 0.13, 72, x, pmos_switch_y, strap=1.0) for x in (-38.02, 1.0)]
    d.rect("NWell", -38.4, pmos_switch_y - 0.31, 38.4, 35.5)
    tap(d, "n", -37.0, 34.6, 37.0, 35.2)
    via(d, "Metal1", "Metal2", -37.0, 34.6, 37.0, 35.2)
    d.rect("Metal2", -37.0, 33.1, 37.0, 35.2)
    via(d, "Metal2", "Metal3", pmos_switches[0]["b"][0], 33.1, pmos_switches[1]["b"][2], 34.1)
    for dev, sign in zip(pmos_switches, (-1, 1)):
        landing(dev, 25.5, 26.3)
        via(d, "Metal2", "Metal5", sign * 30.0 - 0.4, 25.5, sign * 30.0 + 0.4, 26.3)
        d.rect("Metal5", sign * 30.0 - 0.4, 0.0, sign * 30.0 + 0.4, 26.3)
        pad_strap(dev["a"])

    # Run the pad straps from the switches to the top edge
    pad_x = (6.5, 11.0)
    mirrored("Metal5", pad_x[0], nmos_switches[1]["b"][1], pad_x[1], top_edge)
    pad_bar = nmos_switches[1]["b"]
    mirrored("Metal5", pad_x[0], pad_bar[1], pad_bar[2], pad_bar[3])

    # Place source_p on the axis, trim_p and the lower feed to the right
    source_top = 46.4
    source_p = mos(d, "p", 312, 0.3, 39, -13.41, source_top - 8.0, strap=1.0)
    trim_p = mos(d, "p", 90, 0.13, 5, 48.5, source_top - 18.0, strap=1.0)
    feed = mos(d, "p", 8, 0.3, 2, 53.5, source_top - 4.0, strap=1.0)
    source_a = (46.7, 47.7)
    source_b = (48.0, 49.0)
    d.rect("NWell", -14.0, source_p["box"][1] + 0.17, 55.8, 50.4)
    d.rect("NWell", 48.0, trim_p["box"][1] + 0.17, 55.8, 50.4)
    tap(d, "n", -13.0, 49.5, 13.0, 50.1)
    via(d, "Metal1", "Metal2", -13.0, 49.5, 13.0, 50.1)
    d.rect("Metal2", -13.0, source_b[0], 13.0, 50.1)
    tap(d, "n", 52.0, 29.0, 52.6, 46.4)
    d.rect("Metal1", 52.02, 46.38, 52.58, source_b[1])
    via(d, "Metal1", "Metal2", 52.0, source_b[0], 52.6, source_b[1])

    # Join top from the sources down to the PMOS switches
    d.rect("Metal2", source_p["a"][0], source_a[0], trim_p["a"][2], source_a[1])
    via(d, "Metal2", "Metal3", source_p["a"][0], source_a[0], 39.0, source_a[1])
    for x in (1.8, 6.0, 10.2):
        mirrored("Metal3", x - 0.6, 33.1, x + 0.6, source_a[1])

    # Feed vdd to the sources from the top edge
    d.rect("Metal2", -62.0, source_b[0], feed["b"][2], source_b[1])
    via(d, "Metal2", "Metal3", -24.0, source_b[0], 24.0, source_b[1])
    mirrored("Metal3", 16.0, source_b[0], 24.0, top_edge)

    # Bring ref_p_filtered to the source_p gate around the padp strap. A crossing would load
    # padp alone and unbalance the pads.
    landing(source_p, 37.4, 38.2)
    d.rect("Metal2", -15.0, 37.4, source_p["g"][0], 38.2)
    via(d, "Metal2", "TopMetal1", -15.0, 36.3, -13.3, 38.2)
    d.rect("TopMetal1", -49.5, 36.3, -13.3, 38.0)
    d.rect("TopMetal1", -49.5, 28.0, -47.8, 38.0)

    # Take the trim_p gate to its stub
    landing(trim_p, 27.4, 28.2)
    via(d, "Metal2", "Metal5", 49.6, 27.4, 50.4, 28.2)
    d.rect("Metal5", 49.6, 0.0, 50.4, 28.2)

    # Mirror ref_p into the lower_bias diode
    diode = mos(d, "n", 8, 0.3, 2, 57.5, source_top - 4.0, strap=1.0)
    landing(feed, 41.4, 42.2)
    via(d, "Metal2", "Metal5", 54.0, 41.4, 54.8, 42.2)
    via(d, "Metal2", "Metal3", feed["a"][0], source_a[0], 56.8, source_a[1])
    via(d, "Metal2", "Metal3", 56.0, source_b[0], diode["b"][2], source_b[1])
    via(d, "Metal1", "Metal3", 56.0, 41.4, diode["g"][2], 42.2)
    d.rect("Metal3", 56.0, 6.0, 56.8, source_b[1])
    via(d, "Metal2", "Metal3", 56.0, 6.0, 56.8, 6.8)

    # Tie the diode to vss down the right side
    d.rect("Metal2", diode["a"][0], source_a[0], 61.0, source_a[1])
    via(d, "Metal2", "Metal3", 60.0, source_a[0], 61.0, source_a[1])
    tap(d, "p", 60.0, 42.4, 61.0, 46.4)
    via(d, "Metal1", "Metal3", 60.0, 42.4, 61.0, 46.4)
    d.rect("Metal3", 60.0, 0.6, 61.0, source_a[1])

    # Route ref_p to the filter input and under the switches to the feed gate
    ref_p_x = (-44.6, -44.0)
    d.rect("Metal5", ref_p_x[0], 0.0, ref_p_x[1], 48.2)
    via(d, "Metal4", "Metal5", ref_p_x[0], 4.0, ref_p_x[1], 4.8)
    d.rect("Metal4", ref_p_x[0], 4.0, 54.8, 4.8)
    via(d, "Metal4", "Metal5", 54.0, 4.0, 54.8, 4.8)
    d.rect("Metal5", 54.0, 4.0, 54.8, 42.2)

    # Keep a ref_n stub, although no device here uses it, so the port reaches the channel
    d.rect("Metal5", -38.3, 0.0, -37.7, 2.0)

    # Draw the 20 kohm filter as five segments in series
    segment_l = 15.5
    segment_y = 31.8
    segment_x = [-71.5 + 2.0 * k for k in range(5)]
    for x in segment_x:
        d.pcell("rppd", {"w": "1u", "l": f"{segment_l:g}u", "b": "0"}, x, segment_y)
    head_lo = (segment_y - 0.43, segment_y - 0.13)
    head_hi = (segment_y + segment_l + 0.13, segment_y + segment_l + 0.43)
    for k in range(4):
        y0, y1 = head_hi if k % 2 == 0 else head_lo
        d.rect("Metal1", segment_x[k] + 0.02, y0, segment_x[k + 1] + 0.98, y1)
    d.rect("Metal1", segment_x[4] + 0.02, head_hi[0], segment_x[4] + 0.98, 48.2)
    via(d, "Metal1", "Metal5", segment_x[4] + 0.02, 47.2, segment_x[4] + 0.98, 48.2)
    d.rect("Metal5", segment_x[4] + 0.02, 47.2, ref_p_x[1], 48.2)

    # Hang the filter capacitor between ref_p_filtered and vdd
    d.pcell("cmim", {"w": "25.8u", "l": "25.8u"}, -72.5, 3.0)
    d.rect("Metal1", -72.2, 30.1, segment_x[0] + 0.98, head_lo[1])
    via(d, "Metal1", "TopMetal1", -72.2, 30.1, -70.5, head_lo[1])
    d.rect("TopMetal1", -72.2, 28.0, -70.5, head_lo[1])
    via(d, "Metal3", "Metal5", -62.0, 27.0, -56.0, 29.4)
    d.rect("Metal3", -62.0, 27.0, -56.0, top_edge)
    via(d, "Metal2", "Metal3", -62.0, source_b[0], -56.0, source_b[1])

    # Drop vss from the top edge to the bottom tie
    mirrored("Metal3", 39.5, 0.6, 47.0, top_edge)

    # Place the tap capacitors either side of the pad straps
    tap_cap_y = 52.0
    tap_cap_x = 13.0
    for x in (-tap_cap_x - 57.7, tap_cap_x):
        d.pcell("cmim", {"w": "57.7u", "l": "57.7u"}, x, tap_cap_y)
    for x0, x1 in ((-47.0, -39.5), (39.5, 47.0)):
        via(d, "Metal3", "Metal5", x0, tap_cap_y + 1.0, x1, tap_cap_y + 56.0)

    # Place the termination halves with their tap ends at the axis
    termination_y = tap_cap_y + 57.7 / 2 - 5.0
    d.pcell("rppd", {"w": "10u", "l": "1.65u", "b": "0"}, -1.5, termination_y, rot=1)
    d.pcell("rppd", {"w": "10u", "l": "1.65u", "b": "0"}, 1.5, termination_y, rot=1, mirror=True)
    via(d, "Metal1", "TopMetal1", -1.37, termination_y + 0.02, 1.37, termination_y + 9.98)
    d.rect("TopMetal1", -tap_cap_x - 1.0, termination_y - 1.0,
           tap_cap_x + 1.0, termination_y + 11.0)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * 3.28, sign * 6.3))
        via(d, "Metal1", "Metal5", x0, termination_y + 0.02, x1, termination_y + 9.98)
    mirrored("Metal5", pad_x[0], termination_y + 0.02, 6.3, termination_y + 9.98)

    # Double the pad straps with TopMetal1 between the termination and the top edge
    for sign in (-1, 1):
        x0, x1 = sorted((sign * pad_x[0], sign * pad_x[1]))
        via(d, "Metal5", "TopMetal1", x0, termination_y + 12.7, x1, top_edge - 3.0)

    # Take tap down to its stub
    d.rect("TopMetal1", -1.5, 2.0, 1.5, termination_y)
    d.rect("TopMetal1", -1.5, 2.0, 4.2, 4.0)
    via(d, "Metal5", "TopMetal1", 1.2, 2.0, 4.2, 3.7)
    d.rect("Metal5", 1.6, 0.0, 3.6, 3.7)

    # Hand the stubs to the assembly
    stub = 2.0
    channel = {
        "gate_np": [(-15.4, 0.0, -14.6, stub)], "gate_nn": [(14.6, 0.0, 15.4, stub)],
        "gate_pp": [(-30.4, 0.0, -29.6, stub)], "gate_pn": [(29.6, 0.0, 30.4, stub)],
        "ref_p": [(ref_p_x[0], 0.0, ref_p_x[1], stub)], "trim_p": [(49.6, 0.0, 50.4, stub)],
        "trim_n": [(-0.4, 0.0, 0.4, stub)], "tap": [(1.6, 0.0, 3.6, stub)],
        "ref_n": [(-38.3, 0.0, -37.7, stub)],
    }
    supply = {
        "vdd": [(x0, top_edge - 2.0, x1, top_edge)
                for x0, x1 in ((-62.0, -56.0), (-24.0, -16.0), (16.0, 24.0))],
        "vss": [(x0, top_edge - 2.0, x1, top_edge) for x0, x1 in ((-47.0, -39.5), (39.5, 47.0))],
    }
    pins = {
        "padp": [(-pad_x[1], top_edge - 2.0, -pad_x[0], top_edge)],
        "padn": [(pad_x[0], top_edge - 2.0, pad_x[1], top_edge)],
    }
    part = Part(cell, channel, supply, pins)
    if labels:
        label_part(d, part, "Metal5")
    return part


def draw_predriver(layout, labels):
    """Predriver: txdrv_predriver."""
    cell, d = new_part(layout, "txdrv_predriver")
    part = Part(cell, {}, {}, {})
    if labels:
        label_part(d, part, "Metal3")
    return part


def draw_cmfb(layout, labels):
    """Common-mode feedback: txdrv_cmfb."""
    cell, d = new_part(layout, "txdrv_cmfb")
    part = Part(cell, {}, {}, {})
    if labels:
        label_part(d, part, "Metal3")
    return part


def draw_bias(layout, labels):
    """Bias and reference: txdrv_bias."""
    cell, d = new_part(layout, "txdrv_bias")
    part = Part(cell, {}, {}, {})
    if labels:
        label_part(d, part, "Metal3")
    return part


PARTS = {"output": draw_output, "predriver": draw_predriver, "cmfb": draw_cmfb, "bias": draw_bias}


# Assembly ------------------------------------------------------------------------------


def assemble(layout):
    """Place the four parts, draw the channel and the rings, and label the top cell's pins."""
    raise NotImplementedError("the assembly is drawn once the parts exist")


def main():
    out = globals().get("out", "build/gds/txdrv.gds")
    only = globals().get("part", "")
    layout = pya.Layout()
    layout.dbu = 0.001
    if only:
        PARTS[only](layout, labels=True)
    else:
        assemble(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"wrote {out}")


try:
    main()
except Exception as exc:  # klayout -r reports a script error but exits 0; make it fail
    print(f"layout/txdrv.py: {exc}", file=sys.stderr)
    sys.exit(1)
