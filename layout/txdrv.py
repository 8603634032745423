"""Transmitter driver layout"""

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
TRACK_SPACE = 0.6
# Widen the tracks whose resistance the common-mode loop sees at 1 GHz
TRACK_WIDTHS = {"tap": 3.0, "trim_p": 1.5, "trim_n": 1.5}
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
    landing(trim_n, 2.2, 3.3)

    # Run trim_n on a wide Metal4 line to its stub over the CMFB's own trim_n stub, so that
    # the narrow channel track carries none of it. The tap, trim_n and trim_p stubs sit at
    # the x of the CMFB's stubs as the assembly places that part, so they move with them.
    trim_n_x = (57.13, 57.93)
    via(d, "Metal2", "Metal4", trim_n["g"][0], 2.2, trim_n["g"][2], 3.3)
    d.rect("Metal4", trim_n["g"][0], 2.2, trim_n_x[1], 3.6)
    via(d, "Metal4", "Metal5", trim_n_x[0], 2.2, trim_n_x[1], 3.6)
    d.rect("Metal5", trim_n_x[0], 0.0, trim_n_x[1], 3.6)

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

    # Take the trim_p gate to its stub over the CMFB's own trim_p stub
    trim_p_x = (58.93, 60.5)
    landing(trim_p, 27.4, 28.2)
    via(d, "Metal2", "Metal5", trim_p["g"][0], 27.4, trim_p["g"][2], 28.2)
    d.rect("Metal5", trim_p["g"][0], 5.4, trim_p["g"][2], 28.2)
    via(d, "Metal4", "Metal5", trim_p["g"][0], 5.4, trim_p["g"][2], 6.4)
    d.rect("Metal4", trim_p["g"][0], 5.4, trim_p_x[1], 6.4)
    via(d, "Metal4", "Metal5", trim_p_x[0], 5.4, trim_p_x[1], 6.4)
    d.rect("Metal5", trim_p_x[0], 0.0, trim_p_x[1], 6.4)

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

    # Drop tap from the right capacitor's plate to its stub over the CMFB's own tap stub
    tap_x = (54.33, 56.13)
    d.rect("TopMetal1", 52.0, 2.0, 57.0, tap_cap_y + 1.0)
    # The via's right edge keeps 0.28 um from the trim_n stub, which is wider than 0.39 um and
    # runs beside it for 1.6 um (M5.e asks 0.24 um there)
    via(d, "Metal5", "TopMetal1", 55.05, 2.0, 56.85, 12.0)
    d.rect("Metal5", tap_x[0], 0.0, tap_x[1], 2.0)

    # Hand the stubs to the assembly
    stub = 2.0
    channel = {
        "gate_np": [(-15.4, 0.0, -14.6, stub)], "gate_nn": [(14.6, 0.0, 15.4, stub)],
        "gate_pp": [(-30.4, 0.0, -29.6, stub)], "gate_pn": [(29.6, 0.0, 30.4, stub)],
        "ref_p": [(ref_p_x[0], 0.0, ref_p_x[1], stub)],
        "trim_p": [(trim_p_x[0], 0.0, trim_p_x[1], stub)],
        "trim_n": [(trim_n_x[0], 0.0, trim_n_x[1], stub)], "tap": [(tap_x[0], 0.0, tap_x[1], stub)],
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
    """Predriver: txdrv_predriver.

    The padp half is drawn once, at x < 0, into a cell of its own that is placed twice, the
    second time mirrored about x = 0, so each device and route has an exact mirror twin. Nets
    that both halves share cross the axis on shapes that end at x = 0 and meet their images.
    The pair and the loads are split in two and interleaved about the axis (p outside, n
    inside, on both halves); their drains meet on two buses that span both halves, and the
    part cell ties each bus to its own side's gate track.
    """
    cell, d = new_part(layout, "txdrv_predriver")
    half = layout.create_cell("txdrv_predriver_half")
    side = Drawer(layout, half)

    # Rows, bottom to top
    cap_x, cap_y, cap_side = -28.5, 3.0, 23.0
    tap_low, tap_mid = 30.5, 47.0
    tail_y = 32.6
    sink_y = 49.1
    row_top = sink_y + 12.0
    lower = (row_top + 0.3, row_top + 0.9)
    upper = (row_top + 1.2, row_top + 1.8)
    bus_p = (row_top + 2.1, row_top + 2.7)
    bus_n = (row_top + 3.0, row_top + 3.6)
    span_y = 65.3
    feed_y = 68.5
    edge = 75.5

    # Metal3 tracks of the half
    pin_track = (-4.0, -3.4)
    vss_axis = (-2.4, 0.0)
    top_riser = (-4.2, -3.6)
    ref_track = (-7.1, -6.5)
    gate_n = (-9.9, -9.3)
    gate_p = (-12.0, -11.4)
    sink_vss = (-18.9, -18.3)
    diode_vss = (-24.2, -23.6)
    vdd_track = (-33.0, -31.0)

    def bus(dev, y0, y1):
        # tie a gate strap to the Metal2 bus under it
        g = dev["g"]
        side.rect("Metal1", g[0], y0, g[2], g[1])
        fill_cuts(side, "Via1", 0.19, 0.29, g[0] + 0.035, y0 + 0.05, g[2] - 0.035, y1 - 0.05)

    def via2(x, y, drawer=side):
        fill_cuts(drawer, "Via2", 0.19, 0.29, x[0] + 0.05, y[0] + 0.05, x[1] - 0.05, y[1] - 0.05)

    def metal3(x, y0, y1):
        return side.rect("Metal3", x[0], y0, x[1], y1)

    # Place the shift capacitor, top plate gate_np, bottom plate gate_pp
    side.pcell("cmim", {"w": f"{cap_side:g}u", "l": f"{cap_side:g}u"}, cap_x, cap_y)
    plate_top = cap_y + cap_side + 0.6
    side.rect("Metal5", gate_p[0] - 0.27, plate_top - 0.1, gate_p[1] + 0.27, plate_top + 2.0)
    via(side, "Metal3", "Metal5", gate_p[0] - 0.27, plate_top + 0.8, gate_p[1] + 0.27, plate_top + 2.0)
    top_via = (gate_n[0] - 0.52, plate_top + 1.0, gate_n[0] - 0.52 + 1.64, plate_top + 2.64)
    side.rect("TopMetal1", top_via[0], cap_y + cap_side - 0.5, top_via[2], top_via[3])
    via(side, "Metal3", "TopMetal1", *top_via)

    # Tap the substrate under the tail and between the rows
    for y in (tap_low, tap_mid):
        tap(side, "p", diode_vss[0] - 0.2, y, -0.2, y + 0.6)
    via(side, "Metal1", "Metal3", vss_axis[0] + 0.2, tap_low + 0.02, vss_axis[1] - 0.4, tap_low + 0.58)
    for x in (sink_vss, diode_vss):
        via(side, "Metal1", "Metal3", x[0], tap_mid + 0.02, x[1], tap_mid + 0.58)

    # Draw the tail half and half of its diode, sources on the lower strap
    tail = mos(side, "n", 216, 0.5, 18, -17.5, tail_y)
    tail_diode = mos(side, "n", 24, 0.5, 2, -21.0, tail_y)
    bus_tail = (tail_y - 1.0, tail_y - 0.6)
    bias_track = (tail_diode["b"][0], tail_diode["b"][2])
    bus(tail, *bus_tail)
    bus(tail_diode, *bus_tail)
    side.rect("Metal2", diode_vss[0], tail["a"][1], 0.0, tail["a"][3])
    side.rect("Metal2", tail["b"][2], tail["b"][1], 0.0, tail["b"][3])
    metal3(bias_track, bus_tail[0], tail_diode["b"][3])
    via2(bias_track, bus_tail)
    via2(bias_track, (tail_diode["b"][1], tail_diode["b"][3]))
    via2((vss_axis[0] + 0.2, vss_axis[1] - 0.4), (tail["a"][1], tail["a"][3]))

    # Draw the sinks and half of their diode
    sink = mos(side, "n", 60, 0.3, 5, -20.0, sink_y)
    sink_diode = mos(side, "n", 12, 0.3, 1, -23.0, sink_y)
    bus_sink = (sink_y - 1.0, sink_y - 0.6)
    sink_bias = (sink_diode["b"][0], sink_diode["b"][0] + 0.5)
    side.rect("Metal2", sink_diode["g"][0] - 0.05, bus_sink[0], 0.0, bus_sink[1])
    bus(sink, *bus_sink)
    bus(sink_diode, *bus_sink)
    via2(sink_bias, bus_sink)
    via2(sink_bias, upper)
    side.rect("Metal2", diode_vss[0], lower[0], sink_diode["a"][0], lower[1])
    for x in (sink_vss, diode_vss):
        metal3(x, tail["a"][1], lower[1])
        via2(x, lower)
        via2(x, (tail["a"][1], tail["a"][3]))

    # Interleave the pair and the loads, p outside n
    pair_y = row_top - 4.0
    pair_p = mos(side, "n", 4, 0.13, 1, -2.8, pair_y)
    pair_n = mos(side, "n", 4, 0.13, 1, -1.4, pair_y)
    load_y = lower[0] - 5.74
    load_x = {"p": -8.5, "n": -5.5}
    for x in load_x.values():
        side.pcell("rppd", {"w": "2u", "l": "5.61u", "b": "0"}, x, load_y)

    # Join the pair sources across the axis on the lower strap row
    side.rect("Metal2", pair_p["a"][0], lower[0], 0.0, lower[1])

    # Bring drains and load heads up to the gate_np and gate_nn buses
    bus_x0 = gate_n[0]
    side.rect("Metal2", bus_x0, bus_p[0], 0.0, bus_p[1])
    side.rect("Metal2", bus_x0, bus_n[0], 0.0, bus_n[1])
    for dev, rail in ((pair_p, bus_p), (pair_n, bus_n)):
        x = (dev["b"][0], dev["b"][2])
        metal3(x, upper[0], rail[1])
        via2(x, upper)
        via2(x, rail)
    for key, rail in (("p", bus_p), ("n", bus_n)):
        x = (load_x[key] + 0.1, load_x[key] + 0.7)
        via(side, "Metal1", "Metal3", x[0], lower[0], x[1], lower[0] + 0.3)
        metal3(x, lower[0], rail[1])
        via2(x, rail)

    # Tie the pair gates to the inp and inn buses
    bus_inp = (load_y - 1.55, load_y - 1.15)
    bus_inn = (load_y - 2.25, load_y - 1.85)
    side.rect("Metal2", pin_track[0], bus_inp[0], 0.0, bus_inp[1])
    side.rect("Metal2", pin_track[0], bus_inn[0], 0.0, bus_inn[1])
    bus(pair_p, *bus_inp)
    bus(pair_n, *bus_inn)
    metal3(pin_track, 0.0, bus_inp[1])

    # Join the load feet and lift them to the common load
    foot = (load_y - 0.43, load_y - 0.13)
    top_bus = (foot[1] - 0.6, foot[1])
    side.rect("Metal2", load_x["p"] + 0.02, top_bus[0], load_x["n"] + 1.98, top_bus[1])
    for x in load_x.values():
        fill_cuts(side, "Via1", 0.19, 0.29, x + 0.1, foot[0] + 0.05, x + 1.9, foot[1] - 0.05)
    common_foot = (feed_y + 0.5 - 0.43, feed_y + 0.5 - 0.13)
    metal3(top_riser, top_bus[0], common_foot[1])
    via2(top_riser, top_bus)
    via(side, "Metal1", "Metal3", top_riser[0], common_foot[0], top_riser[1], common_foot[1])

    # Draw the shift diode, drain and gate on gate_np, source on gate_pp
    shift = mos(side, "n", 21, 0.13, 7, -14.0, row_top - 3.0)
    side.rect("Metal2", shift["a"][0], lower[0], gate_n[1], lower[1])
    side.rect("Metal2", sink["b"][2], upper[0], shift["b"][0], upper[1])
    via2(gate_n, lower)
    via2(gate_p, upper)
    g = shift["g"]
    side.rect("Metal1", g[0], g[1], gate_n[1], g[3])
    via(side, "Metal1", "Metal3", gate_n[0], g[1] - 0.14, gate_n[1], g[3])

    # Run the gate tracks from the capacitor up to the stubs
    metal3(gate_n, top_via[1], edge)
    metal3(gate_p, plate_top + 0.8, edge)

    # Take the span resistor end over to gate_pp
    span_end = (span_y + 0.02, span_y + 0.98)
    via(side, "Metal1", "Metal2", -6.58, span_end[0], -6.28, span_end[1])
    side.rect("Metal2", gate_p[0], span_end[0], -6.28, span_end[1])
    via2(gate_p, span_end)

    # Draw the feeds in their well
    feed_sink = mos(side, "p", 4, 0.3, 1, -23.0, feed_y)
    feed_tail = mos(side, "p", 8, 0.3, 2, -26.5, feed_y)
    feed_track = (feed_tail["b"][0], feed_tail["b"][0] + 0.5)
    side.rect("NWell", -29.0, feed_y - 0.4, -21.6, feed_y + 4.4)
    well_tap = tap(side, "n", -28.6, feed_y, -27.6, feed_y + 4.0)
    vdd_row = (feed_y + 4.3, feed_y + 4.9)
    side.rect("Metal1", well_tap[0], well_tap[3], well_tap[2], vdd_row[1])
    fill_cuts(side, "Via1", 0.19, 0.29, well_tap[0] + 0.05, vdd_row[0] + 0.05, well_tap[2] - 0.05, vdd_row[1] - 0.05)
    bus_feed = (feed_y - 1.0, feed_y - 0.6)
    side.rect("Metal2", feed_tail["g"][0] - 0.05, bus_feed[0], 0.0, bus_feed[1])
    bus(feed_sink, *bus_feed)
    bus(feed_tail, *bus_feed)

    # Run the bias lines from the feeds down to the diodes
    side.rect("Metal2", feed_track[0], bus_tail[0], 0.0, bus_tail[1])
    metal3(feed_track, bus_tail[0], feed_tail["b"][3])
    via2(feed_track, bus_tail)
    via2(feed_track, (feed_tail["b"][1], feed_tail["b"][3]))
    metal3(sink_bias, bus_sink[0], feed_sink["b"][3])
    via2(sink_bias, (feed_sink["b"][1], feed_sink["b"][3]))

    # Draw the vdd row across the top and vss down the axis
    side.rect("Metal2", vdd_track[0], vdd_row[0], 0.0, vdd_row[1])
    metal3(vdd_track, 0.0, vdd_row[1])
    via2(vdd_track, vdd_row)
    metal3(vss_axis, 0.0, tail["a"][3])

    # Carry the common load's current out to the vdd tracks on Metal4, which stays 2 um
    # below the part's top edge where the channel is drawn.
    strap = (vdd_row[1] - 1.6, vdd_row[1])
    side.rect("Metal4", vdd_track[0], strap[0], 0.0, strap[1])
    fill_cuts(side, "Via3", 0.19, 0.29, vdd_track[0] + 0.05, strap[0] + 0.05, vdd_track[1] - 0.05, strap[1] - 0.05)

    # Place both halves, the padn half mirrored
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0)))
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90)))

    def mirrored(box):
        return (-box[2], box[1], -box[0], box[3])

    # Tie each side's gate track and pin to its own bus
    via2(gate_n, bus_p, d)
    via2((-gate_n[1], -gate_n[0]), bus_n, d)
    via2(pin_track, bus_inp, d)
    via2((-pin_track[1], -pin_track[0]), bus_inn, d)

    # Run the tail node up the axis to the pair sources
    d.rect("Metal3", -0.6, tail["b"][1], 0.6, lower[1])
    via2((-0.6, 0.6), (tail["b"][1], tail["b"][3]), d)
    via2((-0.6, 0.6), lower, d)

    # Place the common load across the axis, vdd on its upper contact
    base = feed_y + 0.5
    d.pcell("rppd", {"w": "10u", "l": "2.2u", "b": "0"}, -5.0, base)
    d.rect("Metal1", -4.98, base + 2.33, 4.98, vdd_row[1])
    fill_cuts(d, "Via1", 0.19, 0.29, -4.9, vdd_row[0] + 0.05, 4.9, vdd_row[1] - 0.05)
    via(d, "Metal2", "Metal4", -2.0, vdd_row[0], 2.0, vdd_row[1])

    # Place the span resistor across the axis
    d.pcell("rppd", {"w": "1u", "l": "12.3u", "b": "0"}, 6.15, span_y, rot=1)

    # Bring ref_p up on the padp side, the unused ref_n port opposite it
    d.rect("Metal3", ref_track[0], bus_feed[0], ref_track[1], edge)
    via2(ref_track, bus_feed, d)
    d.rect("Metal3", -ref_track[1], edge - 2.0, -ref_track[0], edge)

    def stub(x):
        return (x[0], edge - 2.0, x[1], edge)

    def foot_box(x):
        return (x[0], 0.0, x[1], 1.0)

    channel = {"gate_np": [stub(gate_n)], "gate_pp": [stub(gate_p)],
               "gate_nn": [mirrored(stub(gate_n))], "gate_pn": [mirrored(stub(gate_p))],
               "ref_p": [stub(ref_track)], "ref_n": [mirrored(stub(ref_track))]}
    supply = {"vdd": [foot_box(vdd_track), mirrored(foot_box(vdd_track))],
              "vss": [(vss_axis[0], 0.0, -vss_axis[0], 1.0)]}
    pins = {"inp": [foot_box(pin_track)], "inn": [mirrored(foot_box(pin_track))]}
    part = Part(cell, channel, supply, pins)
    if labels:
        label_part(d, part, "Metal3")
    return part


def draw_cmfb(layout, labels):
    """Common-mode feedback: txdrv_cmfb."""
    cell, d = new_part(layout, "txdrv_cmfb")
    wires = Wiring(d)
    x0, y_tail = 25.0, 3.0

    # Give every gate pad two cuts
    wires.gate_drop = 0.51

    # Stack the tail band and the loop band
    band_a = wires.band("a", 11.4, [("vss", 1.6), "tail_gate", "enable_n", ("pair_source", 1.2)])
    y_pair = snap(band_a + 2.5)
    # Space the fold and trim tracks 0.8 um apart. Their capacitance sets the common-mode loop's
    # lag at 1 GHz, and most of a track's capacitance is coupling to its neighbours. Make them
    # 0.8 um wide so that every via onto them has two cuts.
    band_m = wires.band("m", snap(y_pair + 9.9), [
        "ref_n", "diode_gate_n", "enable_n", "ref_shifted", ("sense_tap", 0.8, 0.8), ("fold", 0.8, 0.8),
        ("trim_p", 0.8, 0.8), ("trim_n", 0.8, 0.8), "fold_gate", "diode_gate_p", "tail_gate", ("tap", 1.0),
        "en", "ref_p", ("vdd", 1.6)])
    y_fold = snap(band_m + 2.9)
    top = snap(y_fold + 20.5)

    # Place the tail with its diode in the middle
    x = x0
    for w, ng, nets, gap, count in [
            (156, 26, ("tail_gate", "vss", "pair_source"), 2.2, (3, 3)),
            (12, 2, ("tail_gate", "vss", "tail_gate"), 2.2, (1, 1)),
            (156, 26, ("tail_gate", "vss", "pair_source"), 3.2, (3, 3))]:
        dev = mos(d, "n", w, 0.3, ng, x, y_tail, strap=0.8)
        hook(wires, dev, nets, "a", 0, count)
        x = snap(dev["box"][2] + gap)
    dev = mos(d, "n", 0.5, 0.13, 1, x, y_tail)
    hook(wires, dev, ("enable_n", "vss", "tail_gate"), "a", 0)
    row_end = snap(dev["box"][2] + 2.0)

    # Place the pair (tap, ref_p, ref_n, ref_n, ref_p, tap) and the lower trim level
    sides = {"tap": ("sense_tap", "pair_source", "fold"),
             "ref_p": ("ref_shifted", "pair_source", "trim_p"),
             "ref_n": ("ref_shifted", "pair_source", "trim_n")}
    units = [(42, 0.26, 6, sides[side]) for side in ["tap", "ref_p", "ref_n", "ref_n", "ref_p", "tap"]]
    x = place_row(d, wires, "n", x0, y_pair, units, ("m", "a", "m"), 1, gap=2.4, strap=0.8, count=(2, 2))
    x = place_row(d, wires, "n", snap(x + 1.8), y_pair, [
        (12, 0.3, 3, ("ref_n", "vss", "trim_p")),
        (7.5, 0.13, 1, ("diode_gate_n", "vss", "trim_n")),
        (0.5, 0.13, 1, ("enable_n", "vss", "trim_n"))], ("m", "a", "m"), 1, strap=0.8)
    row_end = max(row_end, x)

    # Tap the substrate under both NMOS rows
    for y in (1.0, snap(band_a + 0.4)):
        strip = tap(d, "p", 0.5, y, row_end, y + 0.8)
        via(d, "Metal1", "Metal3", 0.5, strip[1], 2.5, strip[3])
    vss_top = strip[3]

    # Place the fold mirror (fold, fold_p, fold_n, fold_n, fold_p, fold) and the PMOS sources.
    # Draw the upper trim diode as one 18 um finger, like the output's trim fingers. As two
    # 9 um fingers it raised trim_p by 22 mV at ss_hot and cut the loop gm by a tenth.
    folds = {"fold": ("fold_gate", "vdd", "fold"), "fold_p": ("fold", "vdd", "trim_p"),
             "fold_n": ("fold", "vdd", "trim_n")}
    units = [(15, 0.13, 6, folds[side]) for side in ["fold", "fold_p", "fold_n", "fold_n", "fold_p", "fold"]]
    x = place_row(d, wires, "p", x0, y_fold, units, "m", 0, gap=2.4, strap=0.8)
    well_end = place_row(d, wires, "p", snap(x + 1.8), y_fold, [
        (24, 0.3, 6, ("ref_p", "vdd", "trim_n")),
        (18, 0.13, 1, ("diode_gate_p", "vdd", "trim_p")),
        (0.5, 0.13, 1, ("en", "vdd", "trim_p")),
        (8, 0.3, 2, ("ref_p", "vdd", "sense_tap")),
        (8, 0.3, 2, ("ref_p", "vdd", "tail_gate"))], "m", 0, strap=0.8)
    row_end = max(row_end, well_end)

    # Draw the well and its tap
    d.rect("NWell", 2.9, snap(band_m + 0.4), well_end, snap(y_fold + 18.6))
    strip = tap(d, "n", 3.3, snap(band_m + 0.8), well_end - 0.4, snap(band_m + 1.6))
    via(d, "Metal1", "Metal3", 3.3, strip[1], 5.3, strip[3])
    vdd_top = strip[3]

    # Place the resistors on both sides of the loop band
    xr = snap(row_end + 1.0)
    resistor(d, wires, xr + 1, snap(band_m + 0.8), 2, 3.845, ("fold", "fold_gate"), "m", False)
    resistor(d, wires, xr + 5, snap(band_m + 0.8), 2, 3.845, ("trim_p", "diode_gate_p"), "m", False)
    resistor(d, wires, xr, snap(band_m - 0.2 - 0.83 - 2.885), 4, 2.885, ("trim_n", "diode_gate_n"), "m", True)
    resistor(d, wires, xr + 8, snap(band_m - 0.2 - 0.83 - 1.8), 2, 1.8, ("sense_tap", "tap"), "m", True, 0.9)

    # Connect the bypass capacitor
    xs = snap(xr + 12.0)
    xp = snap(xs + 2.2)
    xc = snap(xp + 0.6)
    d.pcell("cmim", {"w": "51.6u", "l": "51.6u"}, xc, 3.0)
    arm = snap(band_m + 4.0)
    wires.claim("Metal3", "sense_tap", (xs, arm, xs + 1.7, arm + 1.7))
    via(d, "Metal3", "TopMetal1", xs, arm, xs + 1.7, arm + 1.7)
    d.rect("TopMetal1", xs, arm, xc + 2.0, arm + 1.7)
    wires.riser("sense_tap", xs + 0.5, arm + 0.85, "m", width=0.8)
    wires.claim("Metal3", "tap", (xp - 1.0, arm - 3.0, xp, arm - 2.0))
    via(d, "Metal3", "Metal5", xp - 1.0, arm - 3.0, xp, arm - 2.0)
    d.rect("Metal5", xp - 1.0, arm - 3.0, xc, arm - 2.0)
    wires.riser("tap", xp - 0.5, arm - 2.5, "m", width=1.0)

    # Run the spines to the edges. Feed both supplies from the right end too, below the
    # resistors and beyond the capacitor, to halve the drop along the supply tracks.
    vss_y, vss_w = wires.tracks[("a", "vss")]
    vdd_y, vdd_w = wires.tracks[("m", "vdd")]
    supply = {"vss": [wires.spine("vss", 1.5, 0.0, vss_top, 2.0),
                      wires.spine("vss", snap(xr + 3.0), 0.0, snap(vss_y + vss_w / 2), 2.0)],
              "vdd": [wires.spine("vdd", 4.3, 0.0, vdd_top, 2.0),
                      wires.spine("vdd", snap(xc + 53.0), 0.0, snap(vdd_y + vdd_w / 2), 2.0)]}
    channel = {}
    for k, net in enumerate(["gm_n", "en", "ref_p", "ref_n", "enable_n", "ref_shifted", "tail_gate",
                             "tap", "trim_n", "trim_p"]):
        xk = snap(6.6 + 1.8 * k)
        ys = [y - w / 2 for (band, name), (y, w) in wires.tracks.items() if name == net] or [top - 2.0]
        high = top if net != "tail_gate" else max(ys) + 0.5
        if net in ("trim_n", "trim_p"):
            # Widen the trim stubs to the right, so that the channel's vias onto them have two
            # and three cuts
            stub_width = {"trim_n": 0.8, "trim_p": 1.25}
            left, right = (0.45, 0.95) if net == "trim_n" else (0.3, 1.3)
            wires.spine(net, snap(xk + (right - left) / 2), snap(min(ys)), snap(top - 2.0), left + right)
            box = wires.claim("Metal3", net, (snap(xk - 0.3), snap(top - 2.0), snap(xk - 0.3 + stub_width[net]), top))
        else:
            box = wires.spine(net, xk, snap(min(ys)), high, 1.0 if net == "tap" else 0.6)
        if net != "tail_gate":
            channel[net] = [(box[0], snap(top - 2.0), box[2], top)]
    wires.trunks()

    # Carry the tap from its stub to the bypass capacitor on TopMetal1. The route on the loop
    # band alone put about 65 ohm between the tap and the capacitor.
    tap_x = snap(6.6 + 1.8 * 7)
    y_lane = (snap(3.0 + 51.6 + 2.4), snap(3.0 + 51.6 + 5.4))
    wires.claim("Metal3", "tap", (tap_x - 1.05, y_lane[0], tap_x + 1.1, y_lane[1]))
    via(d, "Metal3", "TopMetal1", tap_x - 1.05, y_lane[0], tap_x + 1.1, y_lane[1])
    d.rect("TopMetal1", tap_x - 1.05, y_lane[0], xc + 50.0, y_lane[1])
    d.rect("Metal5", xc + 2.0, 3.0 + 51.6, xc + 50.0, y_lane[1])
    via(d, "Metal5", "TopMetal1", xc + 2.0, y_lane[0], xc + 50.0, y_lane[1])

    # Hand over the stubs
    for net, boxes in supply.items():
        supply[net] = [(b[0], 0.0, b[2], 0.8) for b in boxes]
    part = Part(cell, channel, supply, {})
    if labels:
        label_part(d, part, "Metal3")
    return part


def draw_bias(layout, labels):
    """Bias and reference: txdrv_bias."""
    cell, d = new_part(layout, "txdrv_bias")
    wires = Wiring(d)
    x0, y_low = 30.5, 3.0

    # Stack the bands
    band_a = wires.band("a", 12.0, [("vss", 1.2), ("vdd", 1.0), "en", "enable_n", "gm_core", "gm_p",
                                    "gm_n", "gm_source", "start", "amp_bias", "amp_mirror", "amp_out",
                                    "ref_p", "ref_n", "x", "ref_top", "ref_shifted", "amp_source"])
    well_low = snap(band_a + 0.4)
    y_high = snap(well_low + 2.5)
    arm = (snap(y_high + 12.1), snap(y_high + 13.8))
    well_pair = snap(max(y_high + 12.3, arm[0]) + 0.4)
    y_pair = snap(well_pair + 2.5)
    band_b = wires.band("b", snap(y_pair + 6.9), [("amp_source", 0.8), "vref", "x", "amp_mirror",
                                                  "amp_out", "amp_zero"])
    top = snap(band_b + 2.5)

    # Place the NMOS row, amplifier loads in common centroid
    row_end = place_row(d, wires, "n", x0, y_low, [
        (0.5, 0.13, 1, ("en", "vss", "enable_n")),
        (0.3, 5, 1, ("en", "vss", "start")),
        (7, 0.26, 1, ("gm_core", "vss", "gm_core")),
        (28, 0.26, 4, ("gm_core", "gm_source", "gm_p")),
        (4, 0.5, 1, ("gm_n", "vss", "gm_n")),
        (1, 0.5, 1, ("gm_n", "vss", "amp_bias")),
        (0.5, 4, 1, ("amp_mirror", "vss", "amp_mirror")),
        (0.5, 4, 1, ("amp_mirror", "vss", "amp_out")),
        (0.5, 4, 1, ("amp_mirror", "vss", "amp_out")),
        (0.5, 4, 1, ("amp_mirror", "vss", "amp_mirror")),
        (2, 4, 1, ("amp_out", "vss", "ref_p")),
        (4, 0.3, 1, ("ref_n", "vss", "ref_n")),
        (0.5, 0.13, 1, ("enable_n", "vss", "gm_core")),
        (0.5, 0.13, 1, ("enable_n", "vss", "ref_n")),
        (0.5, 0.13, 1, ("enable_n", "vss", "gm_n")),
        (0.5, 0.13, 1, ("enable_n", "vss", "amp_out"))], "a", 0)

    # Place the PMOS row, reference units in common centroid
    x = place_row(d, wires, "p", x0, y_high, [
        (1, 0.13, 1, ("en", "vdd", "enable_n")),
        (2, 0.3, 1, ("gm_p", "vdd", "gm_core")),
        (2, 0.3, 1, ("gm_p", "vdd", "gm_p")),
        (2, 0.3, 1, ("gm_p", "vdd", "gm_n")),
        (0.5, 0.13, 1, ("start", "vdd", "gm_core")),
        (2, 0.13, 1, ("gm_p", "vdd", "start")),
        (0.5, 0.13, 1, ("en", "vdd", "start")),
        (20, 0.5, 2, ("amp_bias", "vdd", "amp_bias")),
        (20, 0.5, 2, ("amp_bias", "vdd", "amp_source")),
        (1.6, 0.3, 1, ("ref_p", "vdd", "ref_p")),
        (4, 0.3, 1, ("ref_p", "vdd", "ref_top")),
        (4, 0.3, 1, ("ref_p", "vdd", "ref_n")),
        (4, 0.3, 1, ("ref_p", "vdd", "ref_n")),
        (4, 0.3, 1, ("ref_p", "vdd", "ref_top")),
        (0.5, 0.13, 1, ("en", "vdd", "gm_p")),
        (0.5, 0.13, 1, ("en", "vdd", "ref_p")),
        (0.5, 0.13, 1, ("en", "vdd", "amp_bias"))], "a", 1)

    # Draw the well and its tap
    d.rect("NWell", 4.4, well_low, x, snap(y_high + 10.5))
    strip = tap(d, "n", 4.8, well_low + 0.4, x - 0.4, well_low + 1.2)
    via(d, "Metal1", "Metal3", 4.8, strip[1], 6.8, strip[3])
    vdd_top = strip[3]
    row_end = max(row_end, x)

    # Place the amplifier pair (ref, sense, sense, ref) in its own well
    ref, sense = ("vref", "amp_source", "amp_mirror"), ("x", "amp_source", "amp_out")
    units = [(60, 0.5, 12, nets) for nets in (ref, sense, sense, ref)]
    x = place_row(d, wires, "p", x0, y_pair, units, "b", 0, gap=2.4)

    # Draw the pair's well and tie it to amp_source
    x_source = snap(8.1 + 7 * 1.8)
    d.rect("NWell", x_source - 1.0, well_pair, x + 0.6, snap(y_pair + 5.5))
    strip = tap(d, "n", x_source - 0.5, well_pair + 0.4, x + 0.2, well_pair + 1.2)
    via(d, "Metal1", "Metal3", x_source - 0.5, strip[1], x_source + 0.5, strip[3])

    # Put both capacitors over the rows. Their bottom plates are on vss, so they shield the
    # top plates from the wiring below.
    mim_y = snap(arm[1] + 1.4 - 36.5)
    x_filter = snap(x0 + 1.0)
    x_pole = snap(x_filter + 38.5)
    for xm in (x_filter, x_pole):
        d.pcell("cmim", {"w": "36.5u", "l": "36.5u"}, xm, mim_y)
        ty, tw = wires.tracks[("a", "vss")]
        via(d, "Metal4", "Metal5", xm + 2.0, ty - tw / 2, xm + 34.5, ty + tw / 2)
        wires.reach("a", "vss", xm + 2.0, xm + 34.5)
    x_shifted = snap(8.1 + 3 * 1.8)
    via(d, "Metal3", "TopMetal1", x_shifted - 0.85, arm[0], x_shifted + 0.85, arm[1])
    d.rect("TopMetal1", x_shifted - 0.85, arm[0], x_filter + 2.0, arm[1])
    x_zero = snap(x_pole + 36.5 + 1.3)
    via(d, "Metal3", "TopMetal1", x_zero, arm[0], x_zero + 1.7, arm[1])
    d.rect("TopMetal1", x_pole + 34.5, arm[0], x_zero + 1.7, arm[1])
    wires.riser("amp_zero", x_zero + 0.85, (arm[0] + arm[1]) / 2, "b")

    # Place the resistors
    xr = snap(max(row_end, x_zero + 3.0))
    y_res = snap(band_a + 0.8)
    resistor(d, wires, xr, y_res, 4, 19.375, ("ref_top", "ref_shifted"), "a", False)
    resistor(d, wires, xr + 8, y_res, 2, 22.9, ("x", "vss"), "a", False)
    resistor(d, wires, xr + 12, y_res, 2, 1.8, ("ref_top", "x"), "a", False)
    resistor(d, wires, xr + 16, y_res, 2, 3.5, ("gm_source", "vss"), "a", False)
    resistor(d, wires, xr + 12, snap(band_b - 0.83 - 9.5), 2, 9.5, ("amp_out", "amp_zero"), "b", True)
    ring_end = snap(xr + 21.0)

    # Run the spines to the edges
    track = {}
    for (band, net), (y, w) in wires.tracks.items():
        track.setdefault(net, []).append(y)
    supply = {"vss": [wires.spine("vss", 3.0, 0.0, snap(track["vss"][0] + 0.6), 2.0)],
              "vdd": [wires.spine("vdd", 5.8, 0.0, vdd_top, 2.0)]}
    channel, pins = {}, {}
    spines = ["en", "enable_n", "gm_n", "ref_shifted", "ref_n", "ref_p", "vref", "amp_source",
              "amp_mirror", "amp_out", "x", "gm_p"]
    for k, net in enumerate(spines):
        xk = snap(8.1 + 1.8 * k)
        low, high = snap(min(track[net]) - 0.5), snap(max(track[net]) + 0.5)
        if net in ("en", "vref"):
            low = 0.0
            pins[net] = [(snap(xk - 0.3), 0.0, snap(xk + 0.3), 0.8)]
        if k < 6:
            high = top
            channel[net] = [(snap(xk - 0.3), snap(band_b), snap(xk + 0.3), top)]
        box = wires.spine(net, xk, low, high)
        if net == "gm_p" and labels:
            d.label("Metal3", "gm_p", box)
    wires.trunks()

    # Draw the guard ring. The vertical sides leave their corners to the horizontal ones, so
    # that no contacts of two sides merge into a bar.
    sides = [(0.5, 1.0, ring_end, 1.8), (0.5, top - 1.6, ring_end, top - 0.8),
             (0.5, 1.0, 1.3, top - 0.8), (ring_end - 0.8, 1.0, ring_end, top - 0.8)]
    for k, (bx0, by0, bx1, by1) in enumerate(sides):
        d.rect("Activ", bx0, by0, bx1, by1)
        d.rect("pSD", bx0 - 0.03, by0 - 0.03, bx1 + 0.03, by1 + 0.03)
        d.rect("Metal1", bx0 + 0.02, by0 + 0.02, bx1 - 0.02, by1 - 0.02)
        inset = 0.07 if k < 2 else 1.07
        fill_cuts(d, "Cont", 0.16, 0.20, bx0 + 0.07, by0 + inset, bx1 - 0.07, by1 - inset)
    via(d, "Metal1", "Metal3", 2.0, 1.02, 4.0, 1.78)

    # Hand over the stubs
    for net, boxes in supply.items():
        supply[net] = [(b[0], 0.0, b[2], 0.8) for b in boxes]
    part = Part(cell, channel, supply, pins)
    if labels:
        label_part(d, part, "Metal3")
    return part


# Wiring of the CMFB and the bias -------------------------------------------------------
#
# Both parts are rows of devices with bands of horizontal Metal4 tracks between the rows, one
# track per net. Each terminal rises on a vertical Metal3 riser to its net's track, and nets
# that cross from band to band or leave the part run on vertical Metal3 spines beside the rows.

COLUMN = 0.8            # riser grid; rows that share a band use alternate columns
RISER = 0.4
SPACE = 0.21            # Metal2 to Metal4


def overlaps(a, b, gap):
    return a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap


class Wiring:
    """Tracks, risers and spines of one part, with a guard against shorts between nets."""

    def __init__(self, d):
        self.d = d
        self.tracks = {}    # (band, net) -> (y, width)
        self.spans = {}     # (band, net) -> [x0, x1]
        self.drawn = []     # (layer, net, box)
        self.gate_drop = 0.45

    def claim(self, layer, net, box):
        for other_layer, other_net, other in self.drawn:
            if other_layer == layer and other_net != net and overlaps(box, other, SPACE):
                raise RuntimeError(f"{layer} of {net} at {box} runs into {other_net} at {other}")
        self.drawn.append((layer, net, box))
        return self.d.rect(layer, *box)

    def band(self, name, y0, nets):
        """Stack the tracks of a band from y0 up. An entry is a net, (net, width) or (net,
        width, space), the space being that to the next track."""
        y = y0
        for item in nets:
            net, width, space = (tuple(item) + (0.3,))[:3] if isinstance(item, tuple) else (item, 0.5, 0.3)
            self.tracks[(name, net)] = (snap(y + width / 2), width)
            y += width + space
        return snap(y)

    def reach(self, band, net, x0, x1):
        span = self.spans.setdefault((band, net), [x0, x1])
        span[0], span[1] = min(span[0], x0), max(span[1], x1)

    def riser(self, net, x, y, band, width=RISER):
        """A Metal3 riser from y to the net's track in band, with its via."""
        ty, tw = self.tracks[(band, net)]
        self.claim("Metal3", net, (x - width / 2, min(y, ty - tw / 2), x + width / 2, max(y, ty + tw / 2)))
        via(self.d, "Metal3", "Metal4", x - width / 2, ty - tw / 2, x + width / 2, ty + tw / 2)
        self.reach(band, net, x - width / 2, x + width / 2)

    def strap(self, dev, term, net, x, band):
        """Take strap a or b of a device up or down to the band at column x."""
        box = dev[term]
        self.claim("Metal2", net, box)
        if x - RISER / 2 < box[0] or x + RISER / 2 > box[2]:
            self.claim("Metal2", net, (min(box[0], x - RISER / 2), box[1], max(box[2], x + RISER / 2), box[3]))
        via(self.d, "Metal2", "Metal3", x - RISER / 2, box[1], x + RISER / 2, box[3])
        self.riser(net, x, (box[1] + box[3]) / 2, band)

    def gate(self, dev, net, x, band):
        """Take a device's gate strap to the band at column x, through a pad below the strap."""
        box = dev["g"]
        if x - RISER / 2 < box[0] or x + RISER / 2 > box[2]:
            self.d.rect("Metal1", min(box[0], x - RISER / 2), box[1], max(box[2], x + RISER / 2), box[3])
        pad = (x - RISER / 2, box[1] - self.gate_drop, x + RISER / 2, box[3])
        self.claim("Metal2", net, pad)
        via(self.d, "Metal1", "Metal3", *pad)
        self.riser(net, x, (pad[1] + pad[3]) / 2, band)

    def contact(self, box, net, band, width=RISER):
        """Take a Metal1 contact (resistor end, tap) to the band at the contact's centre."""
        x = snap((box[0] + box[2]) / 2)
        pad = (x - 0.48, box[1], x + 0.48, box[3]) if box[2] - box[0] > 0.96 else box
        self.claim("Metal2", net, pad)
        via(self.d, "Metal1", "Metal3", *pad)
        self.riser(net, x, (box[1] + box[3]) / 2, band, width)

    def spine(self, net, x, y0, y1, width=0.6):
        """A vertical Metal3 spine, tied to the net's track in every band that has one."""
        self.claim("Metal3", net, (x - width / 2, y0, x + width / 2, y1))
        for (band, name), (ty, tw) in self.tracks.items():
            if name == net and y0 <= ty - tw / 2 and ty + tw / 2 <= y1:
                via(self.d, "Metal3", "Metal4", x - width / 2, ty - tw / 2, x + width / 2, ty + tw / 2)
                self.reach(band, net, x - width / 2, x + width / 2)
        return self.d.rect("Metal3", x - width / 2, y0, x + width / 2, y1)

    def trunks(self):
        """Draw every track over the span of its risers and spines."""
        for key, (x0, x1) in self.spans.items():
            ty, tw = self.tracks[key]
            self.claim("Metal4", key[1], (x0, ty - tw / 2, x1, ty + tw / 2))


def columns(x0, x1, parity):
    """Riser columns of one parity whose risers fit between x0 and x1."""
    first = int((x0 + RISER / 2) / COLUMN - 1e-9) + 1
    found = []
    for k in range(first, int((x1 - RISER / 2) / COLUMN + 1e-9) + 1):
        if k % 2 == parity:
            found.append(snap(k * COLUMN))
    return found


def hook(wires, dev, nets, band, parity, count=(1, 1)):
    """Take a transistor's gate and straps (nets: gate, a, b) to a band, or to three bands in
    the same order. The gate rises at the column nearest its centre, a single strap riser two
    columns to its left (a) or right (b), several risers spread over the device."""
    gate_net, a_net, b_net = nets
    g_band, a_band, b_band = (band, band, band) if isinstance(band, str) else band
    gx = (dev["g"][0] + dev["g"][2]) / 2
    g_col = min(columns(gx - 2 * COLUMN, gx + 2 * COLUMN, parity), key=lambda c: abs(c - gx))
    rest = [c for c in columns(dev["box"][0], dev["box"][2], parity) if abs(c - g_col) > COLUMN]
    a_cols = [snap(g_col - 2 * COLUMN)] if count[0] == 1 else spread(rest, count[0], 0)
    b_cols = [snap(g_col + 2 * COLUMN)] if count[1] == 1 else spread(rest, count[1], 1)
    wires.gate(dev, gate_net, g_col, g_band)
    for c in a_cols:
        wires.strap(dev, "a", a_net, c, a_band)
    for c in b_cols:
        wires.strap(dev, "b", b_net, c, b_band)


def place_row(d, wires, kind, x, y, devices, band, parity, gap=4.2, strap=0.6, count=(1, 1)):
    """Place transistors (w, l, ng, nets) from x to the right, each hooked to the band, and
    return the x one gap beyond the last."""
    for w, l, ng, nets in devices:
        dev = mos(d, kind, w, l, ng, x, y, strap)
        hook(wires, dev, nets, band, parity, count)
        x = snap(dev["box"][2] + gap)
    return x


def spread(cols, count, phase):
    """count columns spread over cols, interleaved with the other strap's by phase."""
    step = len(cols) / (2 * count)
    return [cols[int((2 * k + phase) * step + step / 2)] for k in range(count)]


def resistor(d, wires, x, y, pieces, length, nets, band, hang, width=RISER):
    """A resistor as an even number of series rppd pieces (w 1 um, b 0) at a 2 um pitch with
    their bottoms at y. Both free ends face the band: the top ends if hang, else the bottom."""
    ends = {"top": [], "bottom": []}
    for k in range(pieces):
        px = x + 2 * k
        d.pcell("rppd", {"w": "1u", "l": f"{length:g}u", "b": "0"}, px, y)
        ends["bottom"].append((snap(px + 0.02), snap(y - 0.43), snap(px + 0.98), snap(y - 0.13)))
        ends["top"].append((snap(px + 0.02), snap(y + length + 0.13), snap(px + 0.98), snap(y + length + 0.43)))
    free, far = ("top", "bottom") if hang else ("bottom", "top")
    for k in range(pieces - 1):
        row = ends[far] if k % 2 == 0 else ends[free]
        d.rect("Metal1", row[k][0], row[k][1], row[k + 1][2], row[k + 1][3])
    wires.contact(ends[free][0], nets[0], band, width)
    wires.contact(ends[free][-1], nets[1], band, width)


PARTS = {"output": draw_output, "predriver": draw_predriver, "cmfb": draw_cmfb, "bias": draw_bias}


# Assembly ------------------------------------------------------------------------------


def place(top, part, x, y):
    """Place a part's cell with its origin at (x, y) and move its stubs with it."""
    top.insert(pya.DCellInstArray(part.cell.cell_index(), pya.DTrans(0, False, snap(x), snap(y))))

    def moved(boxes):
        return [(b[0] + x, b[1] + y, b[2] + x, b[3] + y) for b in boxes]

    part.channel = {net: moved(boxes) for net, boxes in part.channel.items()}
    part.supply = {net: moved(boxes) for net, boxes in part.supply.items()}
    part.pins = {net: moved(boxes) for net, boxes in part.pins.items()}


def bbox_um(cell):
    box = cell.dbbox()
    return box.left, box.bottom, box.right, box.top


def ring_stack(d, x0, x1, y0, y1):
    """Join a Metal3 stub to a TopMetal1 ring over the band y0..y1 (or x0..x1), well inside
    the ring, so that the ring encloses the top vias."""
    for metal in ("Metal3", "Metal4", "Metal5"):
        d.rect(metal, x0, y0, x1, y1)
    fill_cuts(d, "Via3", 0.19, 0.29, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    fill_cuts(d, "Via4", 0.19, 0.29, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    fill_cuts(d, "TopVia1", 0.42, 0.42, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def assemble(layout):
    """Place the four parts, draw the channel and the rings, and label the top cell's pins."""
    top = layout.create_cell("txdrv")
    d = Drawer(layout, top)
    output = draw_output(layout, False)
    predriver = draw_predriver(layout, False)
    cmfb = draw_cmfb(layout, False)
    bias = draw_bias(layout, False)

    # Bottom row with its top edge on y = 0
    px0, py0, px1, py1 = bbox_um(predriver.cell)
    place(top, predriver, 0, -py1)
    bx0, by0, bx1, by1 = bbox_um(bias.cell)
    place(top, bias, px0 - PART_GAP - bx1, -by1)
    cx0, cy0, cx1, cy1 = bbox_um(cmfb.cell)
    place(top, cmfb, px1 + PART_GAP - cx0, -cy1)
    bottom_parts = (bias, predriver, cmfb)

    # Channel tracks above it, and the output part above the channel
    track_y, track_w = {}, {}
    y = PART_GAP
    for net in CHANNEL_NETS:
        track_y[net], track_w[net] = y, TRACK_WIDTHS.get(net, TRACK_WIDTH)
        y += track_w[net] + TRACK_SPACE
    channel_top = y - TRACK_SPACE + PART_GAP
    ox0, oy0, ox1, oy1 = bbox_um(output.cell)
    place(top, output, 0, channel_top - oy0)

    # Draw the stubs into the channel and the tracks between them
    reach = {}
    for part in bottom_parts:
        for net, boxes in part.channel.items():
            for x0, _, x1, y1 in boxes:
                ty = track_y[net]
                d.rect("Metal3", x0, y1, x1, ty + track_w[net])
                fill_cuts(d, "Via3", 0.19, 0.29, x0 + 0.05, ty + 0.05, x1 - 0.05, ty + track_w[net] - 0.05)
                reach.setdefault(net, []).extend([x0, x1])
    for net, boxes in output.channel.items():
        for x0, y0, x1, _ in boxes:
            ty = track_y[net]
            d.rect("Metal5", x0, ty, x1, y0)
            fill_cuts(d, "Via4", 0.19, 0.29, x0 + 0.05, ty + 0.05, x1 - 0.05, ty + track_w[net] - 0.05)
            reach.setdefault(net, []).extend([x0, x1])
    for net, xs in reach.items():
        if len(xs) < 4:
            raise RuntimeError(f"net {net} reaches the channel from one stub only")
        d.rect("Metal4", min(xs), track_y[net], max(xs), track_y[net] + track_w[net])

    # Rings around the parts: vss inside, vdd outside
    boxes = [bbox_um(top)]
    x0, y0, x1, y1 = boxes[0]
    inner = (x0 - PART_GAP - RING_WIDTH, y0 - PART_GAP - RING_WIDTH, x1 + PART_GAP + RING_WIDTH, y1 + PART_GAP + RING_WIDTH)
    outer = (inner[0] - RING_SPACE - RING_WIDTH, inner[1] - RING_SPACE - RING_WIDTH,
             inner[2] + RING_SPACE + RING_WIDTH, inner[3] + RING_SPACE + RING_WIDTH)
    for ring in (inner, outer):
        rx0, ry0, rx1, ry1 = ring
        d.rect("TopMetal1", rx0, ry0, rx1, ry0 + RING_WIDTH)
        d.rect("TopMetal1", rx0, ry1 - RING_WIDTH, rx1, ry1)
        d.rect("TopMetal1", rx0, ry0, rx0 + RING_WIDTH, ry1)
        d.rect("TopMetal1", rx1 - RING_WIDTH, ry0, rx1, ry1)

    # Join the supply stubs to the rings, under the inner ring to the outer one
    def band(ring, side):
        if side == "bottom":
            return ring[1] + 0.5, ring[1] + RING_WIDTH - 0.5
        return ring[3] - RING_WIDTH + 0.5, ring[3] - 0.5

    for parts, side in ((bottom_parts, "bottom"), ((output,), "top")):
        for part in parts:
            for net, stubs in part.supply.items():
                ring = inner if net == "vss" else outer
                lo, hi = band(ring, side)
                for sx0, sy0, sx1, sy1 in stubs:
                    if side == "bottom":
                        d.rect("Metal3", sx0, lo, sx1, sy0)
                    else:
                        d.rect("Metal3", sx0, sy1, sx1, hi)
                    ring_stack(d, sx0, sx1, lo, hi)

    # Take the pins out through the rings and label them
    for parts, side in ((bottom_parts, "bottom"), ((output,), "top")):
        for part in parts:
            for net, stubs in part.pins.items():
                metal = "Metal5" if net.startswith("pad") else "Metal3"
                for sx0, sy0, sx1, sy1 in stubs:
                    if side == "bottom":
                        box = d.rect(metal, sx0, outer[1], sx1, sy0)
                        d.label(metal, net, (sx0, outer[1], sx1, outer[1] + 1.0))
                    else:
                        box = d.rect(metal, sx0, sy1, sx1, outer[3])
                        d.label(metal, net, (sx0, outer[3] - 1.0, sx1, outer[3]))
    d.label("TopMetal1", "vdd", (outer[0], outer[1], outer[0] + RING_WIDTH, outer[1] + RING_WIDTH))
    d.label("TopMetal1", "vss", (inner[0], inner[1], inner[0] + RING_WIDTH, inner[1] + RING_WIDTH))
    return top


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
