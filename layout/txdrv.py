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
    part = Part(cell, {}, {}, {})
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
    track_y = {net: PART_GAP + i * TRACK_PITCH for i, net in enumerate(CHANNEL_NETS)}
    channel_top = PART_GAP + (len(CHANNEL_NETS) - 1) * TRACK_PITCH + TRACK_WIDTH + PART_GAP
    ox0, oy0, ox1, oy1 = bbox_um(output.cell)
    place(top, output, 0, channel_top - oy0)

    # Draw the stubs into the channel and the tracks between them
    reach = {}
    for part in bottom_parts:
        for net, boxes in part.channel.items():
            for x0, _, x1, y1 in boxes:
                ty = track_y[net]
                d.rect("Metal3", x0, y1, x1, ty + TRACK_WIDTH)
                fill_cuts(d, "Via3", 0.19, 0.29, x0 + 0.05, ty + 0.05, x1 - 0.05, ty + TRACK_WIDTH - 0.05)
                reach.setdefault(net, []).extend([x0, x1])
    for net, boxes in output.channel.items():
        for x0, y0, x1, _ in boxes:
            ty = track_y[net]
            d.rect("Metal5", x0, ty, x1, y0)
            fill_cuts(d, "Via4", 0.19, 0.29, x0 + 0.05, ty + 0.05, x1 - 0.05, ty + TRACK_WIDTH - 0.05)
            reach.setdefault(net, []).extend([x0, x1])
    for net, xs in reach.items():
        if len(xs) < 4:
            raise RuntimeError(f"net {net} reaches the channel from one stub only")
        d.rect("Metal4", min(xs), track_y[net], max(xs), track_y[net] + TRACK_WIDTH)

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
