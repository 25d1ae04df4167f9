"""trim_pair: the I and Q trim_cap arrays of one pole pair, interleaved about a common centre"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk  # noqa: E402

# unit grid
PITCH = 13.0
UNIT = 10.8
# each bit's unit side, so that every bit's unit steps the node by one LSB
# once its share of the bit net's wiring is taken off (trim_span, bit_wiring.inc);
# bit 0 and 1 carry the most wiring a unit, bit 3 the least
UNIT_OF_BIT = {0: 11.14, 1: 11.125, 2: 11.055, 3: 10.975}
DUMMY = 11.0
FIXED = 11.66
COLUMN_NETS = ["ip", "qp", "qn", "in", "in", "qn", "qp", "ip"]
# rows 1 to 7 of every column; row 0 holds bit 0 in the columns that have it and a
# dummy in the others. Each bit's track runs from its switch to its highest unit
# (bit 3's on through the top dummy row). The rows and switch rows bring the
# track length a unit as near alike as the array allows: the single-unit bits
# sit nearest their switches, yet bit 3's four units still share less track
# each, and UNIT_OF_BIT gives back what remains.
ROW_BITS = [1, 2, 3, 2, 3, 3, 3]
TRACK_OFFSET = {3: -4.5, 2: -2.5, 1: 2.0, 0: 4.5}
TRACK_TOP_ROW = {3: 8}
B0_COLUMNS = [4, 5, 6, 7]
NODES = ["ip", "in", "qn", "qp"]

# heights of the horizontal bands, bottom up
Y_RPPD = 3.0
BUS_HEIGHT = 0.6
Y_FIXED = 25.0
# each column's own switches in two rows under it, so that a bit net never leaves
# its column: (device y, vss line y, t line y of each bit in the row)
SWITCH_ROWS = [(55.4, 50.8, {0: 52.0, 3: 53.2}), (66.4, 61.8, {1: 63.0, 2: 64.2})]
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
# port stubs of vss, t0, t1, t2 and t3 on each side, outside the switch rows
STUB_X = [53.0, 54.5, 56.0, 57.5, 59.0]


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


def top_bus_y(net):
    return Y_TOP_BUS + 2 * TOP_SHIELD + TOP_BUS_PITCH * TOP_BUS_ORDER.index(net)


def draw_unit(pen, i, j, size=DUMMY):
    """one cap_cmim, centred in its grid cell"""
    pen.pcell("cmim", column_x(i) - size / 2, row_y(j) + (UNIT - size) / 2, w=f"{size}u", l=f"{size}u")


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


def switch_row(bit):
    """(device y, vss line y, t line y) of the switch row that holds the bit"""
    for y, vy, lines in SWITCH_ROWS:
        if bit in lines:
            return y, vy, lines[bit]
    raise ValueError(bit)


def column_rows(i):
    """(row, bit) of the active units of column i"""
    rows = [(0, 0)] if i in B0_COLUMNS else []
    return rows + [(j + 1, bit) for j, bit in enumerate(ROW_BITS)]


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
    for i in range(8):
        if i not in B0_COLUMNS:
            draw_unit(pen, i, 0)
            bridge(pen, *centre(i, -1), *centre(i, 0), False)

    # active units, one top-plate net a column
    for i, net in enumerate(COLUMN_NETS):
        cx = column_x(i)
        rows = column_rows(i)
        for j, bit in rows:
            draw_unit(pen, i, j, UNIT_OF_BIT[bit])
            tx = cx + TRACK_OFFSET[bit]
            pen.via("Metal4", "Metal5", tx - 0.3, row_y(j) + 1.0, tx + 0.3, row_y(j) + 9.8)
        first, last = rows[0][0], rows[-1][0]
        for j in range(first, last):
            pen.box("TopMetal1", cx - 1.5, row_y(j) + 10.0, cx + 1.5, row_y(j + 1) + 0.8)
        for j in range(1, 7):
            gy = row_y(j) + (UNIT + PITCH) / 2
            pen.via("TopMetal1", "TopMetal2", cx - 1.0, gy - 1.0, cx + 1.0, gy + 1.0)

        # top plates down to their bus
        by = top_bus_y(net)
        pen.box("TopMetal2", cx - 1.0, by, cx + 1.0, row_y(7) + UNIT)
        pen.via("TopMetal1", "TopMetal2", cx - 1.0, by, cx + 1.0, by + TOP_BUS_HEIGHT)

        # bottom plates down to the column's own switches, one Metal4 track a bit
        for bit in sorted({b for _, b in rows}):
            top = TRACK_TOP_ROW.get(bit, max(j for j, b in rows if b == bit))
            tx = cx + TRACK_OFFSET[bit]
            y = switch_row(bit)[0]
            pen.box("Metal4", tx - 0.3, y + 4.5, tx + 0.3, row_y(top) + 9.8)
            units = 1 if bit == 0 else 2 ** (bit - 1)
            draw_switch(pen, tx, units, bit)

    # vss from the ring's lower corners down to the switch rows' vss lines
    low = SWITCH_ROWS[0][1]
    for i in (-1, 8):
        cx = column_x(i)
        pen.via("Metal4", "Metal5", cx - 0.5, row_y(-1) + 1.0, cx + 0.5, row_y(-1) + 4.0)
        pen.box("Metal4", cx - 0.5, low, cx + 0.5, row_y(-1) + 4.0)
        for _, vy, _ in SWITCH_ROWS:
            pen.via("Metal3", "Metal4", cx - 0.5, vy, cx + 0.5, vy + BUS_HEIGHT)


def draw_buses(pen):
    """The switch rows' vss and t lines, and the top-plate buses between vss shields.

    The top-plate buses are shielded because any coupling between I and Q wiring
    couples the I and Q nodes; the bit nets now stay inside their own columns.
    """
    reach = STUB_X[-1] + 0.5
    for _, vy, lines in SWITCH_ROWS:
        for ly in [vy] + list(lines.values()):
            pen.box("Metal3", -reach, ly, reach, ly + BUS_HEIGHT)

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


def draw_switch(pen, tx, ng, bit):
    """One bit switch of ng 5 um fingers with its ptap, drain under the bit's track at tx."""
    y, vy, ty = switch_row(bit)
    stripe = lambda k: 0.15 + 0.51 * k
    gate = lambda k: 0.34 + 0.51 * k
    last = ng if ng % 2 else ng - 1
    xo = tx - (stripe(1) + stripe(last)) / 2
    width = 0.3 + 0.51 * ng

    def box(layer, a, y1, b, y2):
        pen.box(layer, xo + a, y1, xo + b, y2)

    def via(bottom, top, a, y1, b, y2):
        pen.via(bottom, top, xo + a, y1, xo + b, y2)

    pen.pcell("nmos", xo, y, False, w=f"{5 * ng}u", l="0.13u", ng=str(ng))
    pen.pcell("ptap1", xo + width + 0.5, y, False)

    # gate bar below the fingers
    for k in range(ng):
        box("GatPoly", gate(k), y - 0.85, gate(k) + 0.13, y - 0.18)
    box("GatPoly", -1.0, y - 0.85, gate(ng - 1) + 0.13, y - 0.45)
    pen.contacts(xo - 1.0, y - 0.85, xo + gate(ng - 1) + 0.13, y - 0.45)
    via("Metal1", "Metal2", -0.95, y - 0.85, -0.55, y - 0.45)

    # sources to the ptap, drains joined on top
    for k in range(0, ng + 1, 2):
        via("Metal1", "Metal2", stripe(k) - 0.2, y + 0.1, stripe(k) + 0.2, y + 0.5)
    for k in range(1, ng + 1, 2):
        via("Metal1", "Metal2", stripe(k) - 0.2, y + 4.5, stripe(k) + 0.2, y + 4.9)
    via("Metal1", "Metal2", width + 0.69, y + 0.1, width + 1.09, y + 0.5)
    box("Metal2", stripe(0) - 0.2, y + 0.1, width + 1.09, y + 0.5)
    box("Metal2", stripe(1) - 0.2, y + 4.5, stripe(last) + 0.2, y + 4.9)

    # drain straight up to the bit's track, gate and source down to their lines
    pen.via("Metal2", "Metal4", tx - 0.2, y + 4.5, tx + 0.2, y + 4.9)
    box("Metal2", -0.95, ty, -0.55, y - 0.45)
    via("Metal2", "Metal3", -0.95, ty + 0.1, -0.55, ty + 0.5)
    box("Metal2", stripe(0) - 0.2, vy, stripe(0) + 0.2, y + 0.5)
    via("Metal2", "Metal3", stripe(0) - 0.2, vy + 0.1, stripe(0) + 0.2, vy + 0.5)


def draw_ports(pen):
    """Series resistors, node exits, and the control and vss stubs at the bottom edge"""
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

    # vss and t stubs from the bottom edge up to their lines, one each side
    lines = {"vss": SWITCH_ROWS[0][1]}
    for _, _, t in SWITCH_ROWS:
        lines.update({f"t{b}": ly for b, ly in t.items()})
    for k, name in enumerate(["vss", "t0", "t1", "t2", "t3"]):
        ly = lines[name]
        ports[name] = []
        for sign in (-1, 1):
            x = sign * STUB_X[k]
            pen.box("Metal2", x - 0.5, 0.0, x + 0.5, ly + BUS_HEIGHT)
            pen.via("Metal2", "Metal3", x - 0.5, ly + 0.1, x + 0.5, ly + 0.5)
            ports[name].append(("Metal2", x - 0.5 + X0, 0.0, x + 0.5 + X0, 1.5))
    return ports


def draw_trim_pair(L):
    cell = L.cell("trim_pair")
    pen = Pen(L, cell)
    draw_array(pen)
    draw_buses(pen)
    draw_fixed(pen)
    ports = draw_ports(pen)
    return cell, ports


if __name__ == "__main__":
    L = pdk.Layout("trim_pair_wrapper")
    L.write_block(*draw_trim_pair(L), sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_pair.gds")
