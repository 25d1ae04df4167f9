"""trim_pair: the I and Q trim_cap arrays of one pole pair, interleaved about a common centre"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk  # noqa: E402

# unit grid
PITCH = 13.0
UNIT = 10.8
FIXED = 11.4
COLUMN_NETS = ["ip", "qp", "qn", "in", "in", "qn", "qp", "ip"]
ROW_BITS = [3, 2, 3, 1, 3, 2, 3]
TRACK_OFFSET = {3: -4.5, 2: -1.5, 1: 1.5, 0: 4.5}
B0_COLUMNS = {7: "ip", 4: "in", 6: "qp", 5: "qn"}
NODES = ["ip", "in", "qn", "qp"]

# heights of the horizontal bands, bottom up
Y_RPPD = 3.0
Y_VSS = 8.0
Y_T = [9.2, 10.4, 11.6, 12.8]
BUS_HEIGHT = 0.6
Y_SWITCH = 16.0
Y_FIXED = 25.0
Y_LINE = 42.0
LINE_PITCH = 1.3
Y_TOP_BUS = 43.0
TOP_BUS_PITCH = 7.1
TOP_BUS_HEIGHT = 2.0
TOP_SHIELD = 1.7
Y_ARRAY = 75.0

# offset so that the block's lower-left corner lands on (0, 0)
X0 = 64.5

# node exits, fixed capacitors and switches, right half given; the left half mirrors it with I for Q
EXIT_X = {"in": -2.5, "qn": 2.5, "ip": -10.5, "qp": 10.5}
RPPD_X = {"in": -3.7, "qn": 3.7, "ip": -10.8, "qp": 10.8}
TOP_BUS_ORDER = ["ip", "qp", "qn", "in"]
SWITCH_ORDER = ["n0", "p0", "n1", "p1", "n2", "p2", "n3", "p3"]


class Pen:
    """Shapes into one cell, x shifted by X0."""

    def __init__(self, layout, cell):
        self.L = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.L.box(layer, x1 + X0, y1, x2 + X0, y2, self.cell)

    def via(self, bottom, top, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.L.via(bottom, top, x1 + X0, y1, x2 + X0, y2, self.cell)

    def contacts(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        self.L.contacts(x1 + X0, y1, x2 + X0, y2, self.cell)

    def pcell(self, kind, x, y, flip=False, **params):
        return self.L.pcell(kind, x + X0, y, 2 if flip else 0, flip, self.cell, **params)


def column_x(i):
    return (i - 3.5) * PITCH


def row_y(j):
    return Y_ARRAY + (j + 1) * PITCH


def line_y(net, bit):
    index = [3, 2, 1, 0].index(bit) * 4 + ["ip", "qp", "in", "qn"].index(net)
    return Y_LINE + (index + 0.5) * LINE_PITCH


def top_bus_y(net):
    return Y_TOP_BUS + 2 * TOP_SHIELD + TOP_BUS_PITCH * TOP_BUS_ORDER.index(net)


def draw_unit(pen, i, j):
    pen.pcell("cmim", column_x(i) - UNIT / 2, row_y(j), w=f"{UNIT}u", l=f"{UNIT}u")


def bridge(pen, x1, y1, x2, y2, horizontal):
    """Join two neighbouring dummies, both plates, across the gap between them."""
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    if horizontal:
        a = (x1 + 5.0, cy - 1.5, x2 - 5.0, cy + 1.5)
    else:
        a = (cx - 1.5, y1 + 5.0, cx + 1.5, y2 - 5.0)
    pen.box("Metal5", *a)
    pen.box("TopMetal1", *a)
    gx = x1 + PITCH / 2 if horizontal else cx
    gy = cy if horizontal else y1 + PITCH / 2
    pen.via("Metal5", "TopMetal1", gx - 0.63, gy - 0.63, gx + 0.63, gy + 0.63)


def draw_array(pen):
    # dummy ring and spares, one vss net
    ring = [(i, j) for i in range(-1, 9) for j in range(-1, 9) if i in (-1, 8) or j in (-1, 8)]
    for i, j in ring:
        draw_unit(pen, i, j)
    centre = lambda i, j: (column_x(i), row_y(j) + UNIT / 2)
    for j in (-1, 8):
        for i in range(-1, 8):
            bridge(pen, *centre(i, j), *centre(i + 1, j), True)
    for i in (-1, 8):
        for j in range(-1, 8):
            bridge(pen, *centre(i, j), *centre(i, j + 1), False)
    for i in range(4):
        draw_unit(pen, i, 7)
        bridge(pen, *centre(i, 7), *centre(i, 8), False)

    # active units, one top-plate net a column
    for i, net in enumerate(COLUMN_NETS):
        cx = column_x(i)
        bits = list(ROW_BITS) + ([0] if i in B0_COLUMNS else [])
        for j, bit in enumerate(bits):
            draw_unit(pen, i, j)
            tx = cx + TRACK_OFFSET[bit]
            pen.via("Metal4", "Metal5", tx - 0.3, row_y(j) + 1.0, tx + 0.3, row_y(j) + 9.8)
        for j in range(len(bits) - 1):
            pen.box("TopMetal1", cx - 1.5, row_y(j) + 10.0, cx + 1.5, row_y(j + 1) + 0.8)
        for j in range(6):
            gy = row_y(j) + 10.44 + (PITCH - UNIT + 0.72) / 2
            pen.via("TopMetal1", "TopMetal2", cx - 1.0, gy - 1.0, cx + 1.0, gy + 1.0)

        # top plates down to their bus
        by = top_bus_y(net)
        pen.box("TopMetal2", cx - 1.0, by, cx + 1.0, row_y(7) + UNIT)
        pen.via("TopMetal1", "TopMetal2", cx - 1.0, by, cx + 1.0, by + TOP_BUS_HEIGHT)

        # bottom plates down to the channel, one Metal4 track a bit
        for bit in sorted(set(bits)):
            top = max(j for j, b in enumerate(bits) if b == bit)
            tx = cx + TRACK_OFFSET[bit]
            owner = B0_COLUMNS.get(i, net) if bit == 0 else net
            ly = line_y(owner, bit)
            pen.box("Metal4", tx - 0.3, ly - 0.15, tx + 0.3, row_y(top) + 9.8)
            pen.via("Metal3", "Metal4", tx - 0.3, ly - 0.15, tx + 0.3, ly + 0.15)

    # vss from the ring's lower corners down to the vss bus
    for i in (-1, 8):
        cx = column_x(i)
        pen.via("Metal4", "Metal5", cx - 0.5, row_y(-1) + 1.0, cx + 0.5, row_y(-1) + 4.0)
        pen.box("Metal4", cx - 0.5, Y_VSS, cx + 0.5, row_y(-1) + 4.0)
        pen.via("Metal3", "Metal4", cx - 0.5, Y_VSS, cx + 0.5, Y_VSS + BUS_HEIGHT)


def draw_buses(pen):
    """Bit lines and top-plate buses, each between two vss shields.

    The shields are needed because a bit net that is switched off follows its top plate,
    so any coupling between I and Q wiring, bit nets included, couples the I and Q nodes.
    """
    for net in ["ip", "qp", "in", "qn"]:
        for bit in range(4):
            ly = line_y(net, bit)
            pen.box("Metal3", column_x(0) - 5.0, ly - 0.15, column_x(7) + 5.0, ly + 0.15)
    reach = column_x(8)
    for k in range(17):
        sy = Y_LINE + k * LINE_PITCH
        pen.box("Metal3", -reach - 0.5, sy - 0.1, reach + 0.5, sy + 0.1)
        for x in (-reach, reach):
            pen.via("Metal3", "Metal4", x - 0.5, sy - 0.15, x + 0.5, sy + 0.15)

    for net in TOP_BUS_ORDER:
        by = top_bus_y(net)
        pen.box("TopMetal1", -59.5, by, 59.5, by + TOP_BUS_HEIGHT)
    for k in range(5):
        sy = Y_TOP_BUS + k * TOP_BUS_PITCH
        pen.box("TopMetal1", -63.2, sy, 63.2, sy + TOP_SHIELD)
    for sign in (-1, 1):
        pen.box("TopMetal1", sign * 61.2, Y_TOP_BUS, sign * 63.2, row_y(-1) + 2.0)


def spur(pen, x, y, net):
    """TopMetal2 from a TopVia2 landing at (x, y) up to the net's top-plate bus"""
    by = top_bus_y(net)
    pen.box("TopMetal2", x - 1.0, y - 1.0, x + 1.0, by + TOP_BUS_HEIGHT)
    pen.via("TopMetal1", "TopMetal2", x - 1.0, by, x + 1.0, by + TOP_BUS_HEIGHT)


def draw_fixed(pen):
    # I, Q, Q, I from left to right; the right pair is turned (top plate on n)
    half = FIXED / 2
    cy = Y_FIXED + half
    for sign, node in ((1, "q"), (1, "i"), (-1, "q"), (-1, "i")):
        centre = 27.0 if node == "q" else 47.0
        top_x = 28.5 if node == "q" else 49.5
        tab_x = 36.5 if node == "q" else 58.5
        top_net = node + ("n" if sign > 0 else "p")
        bottom_net = node + ("p" if sign > 0 else "n")
        pen.pcell("cmim", sign * centre - half, Y_FIXED, w=f"{FIXED}u", l=f"{FIXED}u")
        pen.via("TopMetal1", "TopMetal2", sign * top_x - 1.0, cy - 1.0, sign * top_x + 1.0, cy + 1.0)
        spur(pen, sign * top_x, cy, top_net)

        # bottom plate out on a Metal5 tab clear of the top plate
        pen.box("Metal5", sign * (centre + half + 0.24), cy - 1.5, sign * (tab_x + 1.1), cy + 1.5)
        pen.via("Metal5", "TopMetal2", sign * tab_x - 1.0, cy - 1.0, sign * tab_x + 1.0, cy + 1.0)
        spur(pen, sign * tab_x, cy, bottom_net)


def draw_switch(pen, xo, flip, ng, net, bit):
    """One bit switch with its ptap; local x runs outward from the gate contact side."""
    s = -1 if flip else 1
    width = 0.3 + 0.51 * ng
    y = Y_SWITCH

    def box(layer, a, y1, b, y2):
        pen.box(layer, xo + s * a, y1, xo + s * b, y2)

    def via(bottom, top, a, y1, b, y2):
        pen.via(bottom, top, xo + s * a, y1, xo + s * b, y2)

    stripe = lambda k: 0.15 + 0.51 * k
    gate = lambda k: 0.34 + 0.51 * k
    pen.pcell("nmos", xo, y, flip, w=f"{5 * ng}u", l="0.13u", ng=str(ng))
    pen.pcell("ptap1", xo + s * (width + 0.5), y, flip)

    # gate bar below the fingers
    for k in range(ng):
        box("GatPoly", gate(k), y - 0.85, gate(k) + 0.13, y - 0.18)
    box("GatPoly", -1.0, y - 0.85, gate(ng - 1) + 0.13, y - 0.45)
    pen.contacts(xo + s * -1.0, y - 0.85, xo + s * (gate(ng - 1) + 0.13), y - 0.45)
    via("Metal1", "Metal2", -0.95, y - 0.85, -0.55, y - 0.45)

    # sources to the ptap, drains joined on top
    for k in range(0, ng + 1, 2):
        via("Metal1", "Metal2", stripe(k) - 0.2, y + 0.1, stripe(k) + 0.2, y + 0.5)
    for k in range(1, ng + 1, 2):
        via("Metal1", "Metal2", stripe(k) - 0.2, y + 4.5, stripe(k) + 0.2, y + 4.9)
    via("Metal1", "Metal2", width + 0.69, y + 0.1, width + 1.09, y + 0.5)
    box("Metal2", stripe(0) - 0.2, y + 0.1, width + 1.09, y + 0.5)
    last = ng if ng % 2 else ng - 1
    box("Metal2", stripe(1) - 0.2, y + 4.5, stripe(last) + 0.2, y + 4.9)

    # drain up to its line, gate and source down to their buses
    ly = line_y(net, bit)
    box("Metal2", stripe(1) - 0.2, y + 4.5, stripe(1) + 0.2, ly + 0.15)
    via("Metal2", "Metal3", stripe(1) - 0.2, ly - 0.15, stripe(1) + 0.2, ly + 0.15)
    ty = Y_T[bit]
    box("Metal2", -0.95, ty, -0.55, y - 0.45)
    via("Metal2", "Metal3", -0.95, ty + 0.1, -0.55, ty + 0.5)
    box("Metal2", stripe(0) - 0.2, Y_VSS, stripe(0) + 0.2, y + 0.5)
    via("Metal2", "Metal3", stripe(0) - 0.2, Y_VSS + 0.1, stripe(0) + 0.2, Y_VSS + 0.5)
    return width


def draw_switches(pen):
    """I's switches on the left, Q's mirrored on the right; returns the row's half width"""
    cursor = 1.5
    for name in SWITCH_ORDER:
        side, bit = name[0], int(name[1])
        ng = 2 ** bit
        width = 0.3 + 0.51 * ng
        xo = cursor + width + 1.35
        draw_switch(pen, xo, True, ng, "q" + side, bit)
        draw_switch(pen, -xo, False, ng, "i" + side, bit)
        cursor = xo + 1.1 + 0.8
    return cursor


def draw_ports(pen, half_width):
    """Series resistors, node exits and the control and vss stubs at the bottom edge"""
    ports = {}
    for node in NODES:
        xr, xe = RPPD_X[node], EXIT_X[node]
        pen.pcell("rppd", xr - 2.78, Y_RPPD, w="5.56u", l="0.5u", Calculate="R")
        pen.via("Metal1", "Metal2", xr - 1.0, Y_RPPD - 0.43, xr + 1.0, Y_RPPD - 0.13)
        pen.box("Metal2", xr - 1.0, 0.0, xr + 1.0, Y_RPPD - 0.13)
        pen.box("Metal1", xe - 1.0, Y_RPPD + 0.63, xe + 1.0, 6.5)
        pen.via("Metal1", "TopMetal2", xe - 1.0, 4.5, xe + 1.0, 6.5)
        spur(pen, xe, 5.5, node)
        ports[node] = [("Metal2", xr - 1.0 + X0, 0.0, xr + 1.0 + X0, 1.5)]

    # vss and t buses, with a stub to the bottom edge at each end
    reach = column_x(8) + 0.5
    for k, (name, by) in enumerate([("vss", Y_VSS)] + [(f"t{b}", Y_T[b]) for b in range(4)]):
        pen.box("Metal3", -reach, by, reach, by + BUS_HEIGHT)
        ports[name] = []
        for sign in (-1, 1):
            x = sign * (half_width + 1.0 + 2.0 * k)
            pen.box("Metal2", x - 0.5, 0.0, x + 0.5, by + BUS_HEIGHT)
            pen.via("Metal2", "Metal3", x - 0.5, by + 0.1, x + 0.5, by + 0.5)
            ports[name].append(("Metal2", x - 0.5 + X0, 0.0, x + 0.5 + X0, 1.5))
    return ports


def draw_trim_pair(L):
    cell = L.cell("trim_pair")
    pen = Pen(L, cell)
    draw_array(pen)
    draw_buses(pen)
    draw_fixed(pen)
    half_width = draw_switches(pen)
    ports = draw_ports(pen, half_width)
    return cell, ports


if __name__ == "__main__":
    L = pdk.Layout("trim_pair_wrapper")
    cell, ports = draw_trim_pair(L)

    # the drawing becomes the top cell, labelled at its ports
    L.ly.delete_cell(L.top.cell_index())
    L.top = cell
    for name, rects in ports.items():
        for metal, x1, y1, x2, y2 in rects:
            L.port(metal, name, x1, y1, x2, y2)
    L.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_pair.gds")
