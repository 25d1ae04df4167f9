"""pole_pair: the trim arrays above, the cross-coupling cells centred below them"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import pdk  # noqa: E402
from cross_cells import draw_cross_pair  # noqa: E402
from trim_array import draw_trim_pair  # noqa: E402

CENTRE = 64.5
CROSS_TOP = 58.12
ARRAY_Y = 66.0
# jog heights of the node wires: the outer node of each side jogs higher so no wires cross
JOG_Y = {"ip": 62.6, "qp": 62.6, "in": 60.2, "qn": 60.2}
WIDTH = 1.0


def place(L, cell, x, y):
    L.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(pdk.nm(x), pdk.nm(y))))


def centre_x(rect):
    return (rect[1] + rect[3]) / 2


def main(path):
    L = pdk.Layout("pole_pair")
    array, array_ports = draw_trim_pair(L)
    cross, cross_ports = draw_cross_pair(L)
    place(L, cross, CENTRE, 0.0)
    place(L, array, 0.0, ARRAY_Y)

    # node wires on Metal3, up from the cells and across to the arrays' series resistors
    for node in ("ip", "in", "qn", "qp"):
        xc = centre_x(cross_ports[node][0]) + CENTRE
        xa = centre_x(array_ports[node][0])
        y = JOG_Y[node]
        L.wire("Metal3", [(xc, CROSS_TOP - 0.5), (xc, y), (xa, y), (xa, ARRAY_Y + 0.75)], WIDTH)
        L.via("Metal2", "Metal3", xa - 1.0, ARRAY_Y, xa + 1.0, ARRAY_Y + 1.5)

    # trim lines straight down to the bottom edge on the left, vss down both sides to the strap
    for name in ("t0", "t1", "t2", "t3"):
        metal, x1, y1, x2, y2 = array_ports[name][0]
        L.box("Metal2", x1, 0.0, x2, ARRAY_Y + y2)
        L.port("Metal2", name, x1, 0.0, x2, 1.5)
    vss_low, vss_high = cross_ports["vss"][0][2], cross_ports["vss"][0][4]
    for metal, x1, y1, x2, y2 in array_ports["vss"]:
        L.box("Metal2", x1, vss_low, x2, ARRAY_Y + y2)
        L.via("Metal2", "Metal4", x1, vss_low + 0.3, x2, vss_high - 0.3)
        span = (min(x1, CENTRE - 25.24), max(x2, CENTRE + 25.24))
        L.box("Metal4", span[0], vss_low, span[1], vss_high)

    # supplies on the cells' straps
    for name in ("vss", "vreg", "vq"):
        metal, x1, y1, x2, y2 = cross_ports[name][0]
        L.port(metal, name, x1 + CENTRE, y1, x2 + CENTRE, y2)

    # nodes labelled on their jogs
    for node in ("ip", "in", "qn", "qp"):
        xc = centre_x(cross_ports[node][0]) + CENTRE
        y = JOG_Y[node]
        L.port("Metal3", node, xc - WIDTH / 2, y - WIDTH / 2, xc + WIDTH / 2, y + WIDTH / 2)

    L.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pole_pair.gds")
