#!/usr/bin/env python3
"""Draws the DAC core: C1 and C2 common-centroid in a ring of dummy units, with their switches.

Usage: python3 design/layout/dac_core.py OUT.gds
"""

import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER = {
    "activ": 1, "gatpoly": 5, "cont": 6, "metal1": 8, "psd": 14, "via1": 19, "metal2": 10, "via2": 29,
    "metal3": 30, "nwell": 31, "mim": 36, "tgo": 44, "via3": 49, "metal4": 50, "via4": 66, "metal5": 67,
    "topvia1": 125, "topmetal1": 126, "topvia2": 133, "topmetal2": 134,
}
TEXT = 25
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
# via side, and the pad that encloses it on both metals
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}
PAD = {"metal1": 0.4, "metal2": 0.4, "metal3": 0.4, "metal4": 0.4, "metal5": 0.62, "topmetal1": 1.9,
       "topmetal2": 2.0}

# array
MIM_SIDE = 22.36
MARGIN = 0.6            # metal5 plate beyond the mim, from the pcell
PLATE = MIM_SIDE + 2 * MARGIN
GAP = 4.0               # between plates in a row
CHANNEL = 4.0           # between rows, for one plate bus
PITCH = PLATE + GAP
COLUMNS = 10            # eight units and a dummy at each end
WIDTH = COLUMNS * PLATE + (COLUMNS - 1) * GAP
ARRAY_X = 15.0          # left edge of the array, past the s1 switches
END = ARRAY_X + WIDTH
# C1 units are A, C2 units B; a half turn about the array centre maps every A onto a B
PATTERN = "ABBABAAB"
ROW_TOP = PLATE / 2
SHIELD = (ROW_TOP + 0.6, ROW_TOP + 1.1)
BUS = (ROW_TOP + 1.8, ROW_TOP + 3.0)
TAB = 2.0

# switch strip, left of the array, mirrored about the array's axis (y = 0)
DEVICE_Y = 12.2         # lower end of the plate switches' diffusion
# vout runs last, next to the flip switches and behind a vss track, so that no line that moves
# during the hold runs beside it
TRACK = {"s1": 1.6, "s1b": 2.4, "sstar": 3.2, "flip": 4.0, "flipb": 4.8, "vss": 5.6, "vdda": 6.4,
         "vref": 7.2, "refb": 8.0, "ref": 8.8, "gnd": 9.6, "shield": 10.4, "vout": 11.2}
TRACK_WIDTH = 0.3
CONNECTOR = {"s1": -24.0, "s1b": -24.8, "flip": -25.6, "flipb": -26.4, "vss": -27.2, "vdda": -28.0,
             "vref": -28.8, "sstar": -29.6}
VOUT_X = 17.0           # vout's connector, past the end of every other track and under a dummy
LEFT = -45.0
TRACK_END = 14.0        # every track runs past the s1 plate straps, so that both plates cross the same ones
BOT_HALF = 1.5          # topmetal2 bot strap on the axis


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("dac_core", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("dac_core")
        self.kit = kdb.Layout()
        self.kit.dbu = 0.001
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer], datatype=0)
        self.top.add(shape)
        return shape

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer], texttype=TEXT))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.kit.create_cell(name, "SG13_dev", params)
            target = self.library.new_cell(f"{name}_{len(self.pcells)}")
            for index in self.kit.layer_indexes():
                info = self.kit.get_info(index)
                shapes = cell.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_box() or shape.is_polygon() or shape.is_path():
                        polygon = shape.polygon.transformed(shapes.trans())
                        points = [(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()]
                        target.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    shapes.next()
            self.pcells[key] = target
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0.0, mirror=False):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))

    def via(self, layer, x, y):
        half = VIA_SIZE[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high, pads=True):
        """Vias from metal low to metal high at (x, y), with pads on the metals between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.via(VIAS[level], x, y)
        if pads:
            for level in range(first, last + 1):
                # metal5 needs the wide pad only under a topvia1
                side = 0.4 if METALS[level] == "metal5" and high == "metal5" else PAD[METALS[level]]
                half = side / 2
                self.box(METALS[level], x - half, y - half, x + half, y + half)

    def write(self, path):
        self.top.flatten()
        for cell in list(self.library.cells):
            if cell is not self.top:
                self.library.remove(cell)
        self.library.write_gds(path)


class Mirror:
    """Draws in the upper half and its mirror image about y = 0 at once."""

    def __init__(self, drawing):
        self.drawing = drawing

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, y0, x1, y1)
        self.drawing.box(layer, x0, -y0, x1, -y1)

    def stack(self, x, y, low, high):
        self.drawing.stack(x, y, low, high)
        self.drawing.stack(x, -y, low, high)

    def track(self, net, x0, x1, layer="metal3"):
        y = TRACK[net]
        self.box(layer, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)


def draw_array(drawing):
    cap = drawing.pcell("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")

    def column_x(column):
        return ARRAY_X + column * PITCH

    rows = {"bottom": -ROW_TOP - CHANNEL - PLATE, "core": -ROW_TOP, "top": ROW_TOP + CHANNEL}
    for row, y in rows.items():
        for column in range(COLUMNS):
            drawing.place(cap, column_x(column) + MARGIN, y + MARGIN)

    # bot: topmetal2 strap on the axis onto every core unit's top plate
    for column in range(1, COLUMNS - 1):
        centre = column_x(column) + PLATE / 2
        for offset in (-3.0, 3.0):
            drawing.stack(centre + offset, 0.0, "topmetal1", "topmetal2", pads=False)
    drawing.box("topmetal2", LEFT + 3.0, -1.0, ARRAY_X, 1.0)
    drawing.box("topmetal2", ARRAY_X, -BOT_HALF, END, BOT_HALF)
    drawing.label("topmetal2", "bot", END - PLATE / 2, 0.0)

    # dummies: plates joined row by row, both to vss
    for row in ("bottom", "top"):
        y = rows[row] + PLATE / 2
        drawing.box("topmetal2", ARRAY_X, y - BOT_HALF, END, y + BOT_HALF)
        for column in range(COLUMNS):
            centre = column_x(column) + PLATE / 2
            drawing.stack(centre, y, "topmetal1", "topmetal2", pads=False)
            if column < COLUMNS - 1:
                gap = column_x(column) + PLATE + GAP / 2
                drawing.box("metal5", gap - GAP / 2 - 1.0, y - 2.0, gap + GAP / 2 + 1.0, y + 2.0)
                drawing.box("topmetal1", gap - 1.0, y - 2.0, gap + 1.0, y + 2.0)
                drawing.via("topvia1", gap, y - 1.0)
                drawing.via("topvia2", gap, y + 0.5)

    # end dummies in the core row: top plate up to the top row's strap, bottom plate by a tab into the gap
    for column, sign in ((0, 1.0), (COLUMNS - 1, -1.0)):
        centre = column_x(column) + PLATE / 2
        y = sign * 6.0
        far = sign * (rows["top"] + PLATE / 2)
        drawing.box("topmetal2", centre - 1.5, min(y, far) - 1.0, centre + 1.5, max(y, far) + 1.0)
        drawing.stack(centre, y, "topmetal1", "topmetal2", pads=False)
        gap = column_x(column) + PLATE + GAP / 2 if sign > 0 else column_x(column) - GAP / 2
        inner = column_x(column) + PLATE if sign > 0 else column_x(column)
        drawing.box("metal5", inner, y - 1.5, gap + sign * 0.5, y + 1.5)
        drawing.box("topmetal1", gap - 1.0, y - 1.5, gap + 1.0, y + 1.5)
        drawing.via("topvia1", gap, y - 0.6)
        drawing.box("topmetal2", gap - 1.0, y - 1.5, gap + 1.0, y + 1.5)
        drawing.box("topmetal2", min(gap, centre), y - 1.0, max(gap, centre), y + 1.0)
        drawing.via("topvia2", gap, y + 0.5)

    # plate taps, bus and shield in the upper channel for C1; the lower channel is its half turn
    def channel(rotate):
        def box(layer, x0, y0, x1, y1):
            if rotate:
                x0, y0, x1, y1 = 2 * ARRAY_X + WIDTH - x0, -y0, 2 * ARRAY_X + WIDTH - x1, -y1
            drawing.box(layer, x0, y0, x1, y1)

        taps = [column_x(index + 1) + PLATE / 2 for index, unit in enumerate(PATTERN) if unit == "A"]
        for centre in taps:
            box("metal5", centre - TAB / 2, ROW_TOP, centre + TAB / 2, BUS[0])
        # shield pieces between the taps, each held by a metal4 vss line beneath
        edges = [ARRAY_X] + [edge for centre in taps for edge in (centre - TAB / 2 - 0.8, centre + TAB / 2 + 0.8)] + [END]
        for start, stop in zip(edges[::2], edges[1::2]):
            box("metal5", start, SHIELD[0], stop, SHIELD[1])
            middle = (start + stop) / 2
            box("via4", middle - 0.095, sum(SHIELD) / 2 - 0.095, middle + 0.095, sum(SHIELD) / 2 + 0.095)
        box("metal4", ARRAY_X, SHIELD[0], END, SHIELD[1])

        # a shield in every gap of the core row, so that each unit sees the same edges
        for column in range(COLUMNS - 1):
            gap = column_x(column) + PLATE + GAP / 2
            box("metal5", gap - 0.25, 0.0, gap + 0.25, SHIELD[1])
        for column in (0, COLUMNS - 1):
            centre = column_x(column) + PLATE / 2
            box("metal5", centre - 5.0, ROW_TOP, centre + 5.0, SHIELD[1])

    channel(False)
    channel(True)
    drawing.box("metal5", -21.0, BUS[0], END, BUS[1])
    drawing.box("metal5", -21.0, -BUS[1], END, -BUS[0])
    drawing.label("metal5", "top1", ARRAY_X + WIDTH / 2, (BUS[0] + BUS[1]) / 2)
    drawing.label("metal5", "top2", ARRAY_X + WIDTH / 2, -(BUS[0] + BUS[1]) / 2)


class Device:
    """A kit transistor with its gate contacted beyond the diffusion."""

    def __init__(self, drawing, kind, width, length):
        self.drawing = drawing
        self.cell = drawing.pcell(kind, w=f"{width}u", l=f"{length}u")
        self.gate = (0.34, 0.34 + length)
        self.right = 0.9 if kind == "nmosHV" else 0.85


def plate_switch(mirror, x, width, length, kind, gate_net, out_net):
    """One plate switch, upright, its plate strip up to metal5 and its other strip and gate down to tracks."""
    drawing = mirror.drawing
    device = Device(drawing, kind, width, length)
    y = DEVICE_Y
    for sign in (1, -1):
        drawing.place(device.cell, x, sign * y, mirror=sign < 0)
    gate_x = x + sum(device.gate) / 2
    mirror.box("gatpoly", x + device.gate[0], y - 1.0, x + device.gate[1], y - 0.18)
    mirror.box("cont", gate_x - 0.08, y - 0.86, gate_x + 0.08, y - 0.70)
    gate_y = TRACK[gate_net]
    mirror.box("metal1", gate_x - 0.13, gate_y - 0.2, gate_x + 0.13, y - 0.65)
    mirror.stack(gate_x, gate_y, "metal1", "metal3")

    out_x = x + device.right + 0.25
    mirror.box("metal1", x + device.right, y + 0.03, out_x + 0.105, y + min(width, 0.5) - 0.03)
    mirror.box("metal2", out_x - 0.15, TRACK[out_net] - 0.2, out_x + 0.15, y + 0.4)
    mirror.box("via1", out_x - 0.095, y + 0.1, out_x + 0.095, y + 0.29)
    mirror.stack(out_x, TRACK[out_net], "metal2", "metal3")

    plate_y = y + width - 0.2
    mirror.stack(x + 0.15, plate_y, "metal1", "metal5")
    return out_x


def axis_switch(drawing, x, width, length, kind, gate_track):
    """A shared switch lying along the axis, gate on the axis, contacted at both ends."""
    device = Device(drawing, kind, width, length)
    centre = sum(device.gate) / 2
    # a quarter turn puts the pcell's left strip below the axis and its right strip above
    drawing.place(device.cell, x + width, -centre, rotation=1.5707963267948966)
    half = (device.gate[1] - device.gate[0]) / 2
    ends = (x - 0.55, x + width + 0.55)
    drawing.box("gatpoly", ends[0] - 0.2, -half, ends[1] + 0.2, half)
    for end in ends:
        drawing.box("cont", end - 0.08, -0.08, end + 0.08, 0.08)
        drawing.box("metal1", end - 0.2, -0.13, end + 0.2, 0.13)
        drawing.via("via1", end, 0.0)
        drawing.box("metal2", end - 0.15, -gate_track - 0.2, end + 0.15, gate_track + 0.2)
        for sign in (1, -1):
            drawing.stack(end, sign * gate_track, "metal2", "metal3")
    upper = device.right + 0.08 - centre
    lower = 0.15 - centre
    return ends, upper, lower


def draw_strip(drawing):
    mirror = Mirror(drawing)

    # plate switches of C1, drawn upright above the axis; C2's are their mirror image
    switches = [
        (-5.0, 2.0, 0.45, "nmosHV", "flip", "vout"),
        (-10.0, 6.0, 0.4, "pmosHV", "flipb", "vout"),
        (-14.0, 6.0, 0.4, "pmosHV", "refb", "vref"),
        (-17.5, 2.0, 0.45, "nmosHV", "ref", "vref"),
        (-20.5, 0.5, 0.45, "nmosHV", "gnd", "vss"),
    ]
    first = {}
    for x, width, length, kind, gate_net, out_net in switches:
        out_x = plate_switch(mirror, x, width, length, kind, gate_net, out_net)
        first[out_net] = min(first.get(out_net, 99.0), out_x)
        mirror.box("metal5", x - 0.2, DEVICE_Y + width, x + 0.5, BUS[1])

    # nwell of the two plate pmos with its vdda tap between them
    mirror.box("nwell", -14.62, DEVICE_Y - 0.62, -8.3, DEVICE_Y + 6.62)
    tap = drawing.pcell("ntap1", w="1u", l="3u")
    for sign in (1, -1):
        drawing.place(tap, -12.0, sign * (DEVICE_Y + 1.5), mirror=sign < 0)
    mirror.box("metal1", -11.65, TRACK["vdda"] - 0.2, -11.35, DEVICE_Y + 2.0)
    mirror.stack(-11.5, TRACK["vdda"], "metal1", "metal3")

    # substrate tap of the plate switches
    ptap = drawing.pcell("ptap1", w="1u", l="2u")
    for sign in (1, -1):
        drawing.place(ptap, -23.0, sign * DEVICE_Y, mirror=sign < 0)
    mirror.box("metal1", -22.65, TRACK["vss"] - 0.2, -22.35, DEVICE_Y + 1.0)
    mirror.stack(-22.5, TRACK["vss"], "metal1", "metal3")

    # s1: nmos and pmos on the axis between the plate buses
    # s1, nmos and pmos on the axis past the plate switches; each plate leaves its strip at the far
    # end, so that the two plates' vias never face each other across the gate
    for x, width, length, kind, net in ((1.0, 3.0, 0.4, "pmosHV", "s1b"), (10.5, 1.0, 0.45, "nmosHV", "s1")):
        ends, upper, lower = axis_switch(drawing, x, width, length, kind, TRACK[net])
        for strip, sign, end in ((upper, 1, ends[0] - 0.95), (lower, -1, ends[1] + 0.95)):
            drawing.box("metal1", min(end, x + 0.1), strip - 0.08, max(end, x + width - 0.1), strip + 0.08)
            drawing.stack(end, strip, "metal1", "metal5")
            drawing.box("metal5", end - 0.5, strip, end + 0.5, sign * (BUS[0] + 0.5))
    drawing.box("nwell", 0.38, -2.2, 8.42, 2.2)
    drawing.place(drawing.pcell("ntap1", w="1u", l="3u"), 6.8, -1.5)
    drawing.box("metal2", 7.15, -TRACK["vdda"] - 0.2, 7.45, TRACK["vdda"] + 0.2)
    for y in (-1.0, 0.0, 1.0):
        drawing.via("via1", 7.3, y)
    mirror.stack(7.3, TRACK["vdda"], "metal2", "metal3")
    drawing.place(ptap, -2.5, -1.0)
    drawing.box("metal2", -2.15, -TRACK["shield"] - 0.2, -1.85, TRACK["shield"] + 0.2)
    for y in (-0.5, 0.5):
        drawing.via("via1", -2.0, y)
    mirror.stack(-2.0, TRACK["vss"], "metal2", "metal3")
    mirror.stack(-2.0, TRACK["shield"], "metal2", "metal3")

    # vout, joined past the end of every other track
    mirror.track("shield", first["vout"] - 0.4, TRACK_END)
    mirror.track("vout", first["vout"] - 0.2, VOUT_X + 0.2)
    drawing.box("metal4", VOUT_X - 0.15, -TRACK["vout"] - 0.2, VOUT_X + 0.15, TRACK["vout"] + 0.2)
    mirror.stack(VOUT_X, TRACK["vout"], "metal3", "metal4")
    drawing.label("metal4", "vout", VOUT_X, 0.0)

    # s* and the bottom plate's flip switch, past the connectors
    nst_ends, nst_upper, nst_lower = axis_switch(drawing, -36.0, 4.0, 0.45, "nmosHV", TRACK["sstar"])
    nfb_ends, nfb_upper, nfb_lower = axis_switch(drawing, -41.0, 2.0, 0.45, "nmosHV", TRACK["flip"])
    for x, width, strip in ((-36.0, 4.0, nst_upper), (-41.0, 2.0, nfb_upper)):
        middle = x + width / 2
        drawing.box("metal1", x + 0.1, strip - 0.105, x + width - 0.1, strip + 0.105)
        drawing.stack(middle, strip, "metal1", "topmetal2")
    drawing.box("metal1", -35.9, nst_lower - 0.105, -32.1, nst_lower + 0.105)
    drawing.box("metal2", -33.15, -TRACK["vss"] - 0.2, -32.85, nst_lower + 0.2)
    drawing.stack(-33.0, nst_lower, "metal1", "metal2")
    drawing.stack(-33.0, -TRACK["vss"], "metal2", "metal3")
    drawing.box("metal1", LEFT, nfb_lower - 0.105, -39.1, nfb_lower + 0.105)
    drawing.label("metal1", "sum", LEFT + 0.3, nfb_lower)
    for sign in (1, -1):
        drawing.place(ptap, -35.0, sign * 7.0, mirror=sign < 0)
    mirror.box("metal1", -34.65, TRACK["vss"] - 0.2, -34.35, 7.5)
    mirror.stack(-34.5, TRACK["vss"], "metal1", "metal3")

    # tracks, each pair joined by its connector; c1 and c2 gate lines go straight to their labels
    left_reach = {"sstar": nst_ends[0], "flip": nfb_ends[0], "vss": -34.5}
    for net, x in CONNECTOR.items():
        y = TRACK[net]
        drawing.box("metal4", x - 0.15, -y - 0.2, x + 0.15, y + 0.2)
        for sign in (1, -1):
            drawing.stack(x, sign * y, "metal3", "metal4")
        mirror.track(net, min(x, left_reach.get(net, x)) - 0.2, TRACK_END)
        drawing.label("metal4", net, x, 0.0)
    for net in ("ref", "refb", "gnd"):
        mirror.track(net, LEFT, TRACK_END)
        drawing.label("metal3", f"c1{net}", LEFT + 0.3, TRACK[net])
        drawing.label("metal3", f"c2{net}", LEFT + 0.3, -TRACK[net])

    # vss on to the dummy rows' straps
    row_y = ROW_TOP + CHANNEL + PLATE / 2
    x = CONNECTOR["vss"]
    drawing.box("metal4", x - 0.15, -row_y, x + 0.15, row_y)
    mirror.stack(x, row_y, "metal4", "topmetal2")
    mirror.box("topmetal2", x - 1.0, row_y - BOT_HALF, ARRAY_X, row_y + BOT_HALF)

    # thick oxide over every switch
    drawing.box("tgo", LEFT, -DEVICE_Y - 7.5, 13.0, DEVICE_Y + 7.5)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    drawing = Drawing()
    draw_array(drawing)
    draw_strip(drawing)
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    drawing.write(argv[1])


if __name__ == "__main__":
    main(sys.argv)
