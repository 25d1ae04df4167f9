"""Cross-coupling transconductor pair of pole_pair (xiq and xqi), drawn as one mirrored block."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pdk import Layout  # noqa: E402

# rows from the bottom up: kind, gate length, finger width, (gate, drain) of the outer
# device A and the inner device B, source net, tap style
ROWS = [
    ("pmos", 1.0, 3.75, ("outp", "outn"), ("outn", "outp"), "vreg", "side"),  # xp5 xp6
    ("pmos", 1.0, 3.36, ("outp", "outp"), ("outn", "outn"), "vreg", "under"),  # xp3 xp4
    ("pmos", 1.0, 5.6, ("inp", "outn"), ("inn", "outp"), "vreg", "under"),  # xp1 xp2
    ("nmos", 1.6, 2.5, ("inp", "outn"), ("inn", "outp"), "vss", "under"),  # xn1 xn2
    ("nmos", 2.4, 2.25, ("outp", "outp"), ("outn", "outn"), "vss", "under"),  # xn3 xn4
    ("nmos", 2.4, 2.51, ("outp", "outn"), ("outn", "outp"), "vss", "under"),  # xn5 xn6
]
PATTERN = "AABBBBAA"
ROW_GAP = 4.2  # tap, gate pads and gate buses around each row

# x of the left cell's centre; its inner vss strap sits on the block's centre line
CENTRE = -12.37
TRUNKS = {"inp": -3.6, "inn": -1.2, "outn": 1.2, "outp": 3.6}
VSS_STRAP = 12.37
VREG_STRAP = 8.5
STRAP_WIDTH = 1.0

# bottom straps on Metal4, full block width
SUPPLY = {"vss": (0.0, 2.0), "vreg": (2.6, 4.6), "vq": (5.2, 6.4)}
FIRST_ROW = 8.7
HALF_WIDTH = -CENTRE + VSS_STRAP + STRAP_WIDTH / 2

# top channel tracks, bottom up
TRACKS = ["ip", "qp", "in", "qn"]
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5


class Half:
    """One transconductor; sign -1 draws the mirror image about x = 0."""

    def __init__(self, L, cell, sign, nets, trunks):
        self.L, self.cell, self.sign = L, cell, sign
        self.nets, self.trunks = nets, trunks
        self.reach = {}
        self.rail_top = {}

    def x(self, x):
        return self.sign * x

    def box(self, layer, x1, y1, x2, y2):
        self.L.box(layer, self.x(x1), y1, self.x(x2), y2, self.cell)

    def via(self, bottom, top, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        self.L.via(bottom, top, x1, y1, x2, y2, self.cell)

    def contacts(self, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        self.L.contacts(x1, y1, x2, y2, self.cell)

    def pcell(self, kind, x, y, **params):
        if self.sign > 0:
            self.L.pcell(kind, x, y, into=self.cell, **params)
        else:
            self.L.pcell(kind, -x, y, 2, True, into=self.cell, **params)

    def tap_trunk(self, net, y):
        """Via from a bus at height y up to the net's Metal3 trunk."""
        tx = CENTRE + self.trunks[net]
        self.via("Metal2", "Metal3", tx - 0.2, y - 0.2, tx + 0.2, y + 0.2)
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def row(self, y0, kind, length, finger, dev_a, dev_b, source, tap):
        pitch = length + 0.38
        width = len(PATTERN) * pitch + 0.3
        x0 = CENTRE - width / 2
        stripe = [x0 + 0.15 + k * pitch for k in range(len(PATTERN) + 1)]
        devices = {"A": dev_a, "B": dev_b}

        # fingers
        for i in range(len(PATTERN)):
            self.pcell(kind, x0 + i * pitch, y0, w=f"{finger:.3f}u", l=f"{length}u", ng="1")

        # sources down to the rail
        rail = (y0 - 1.7, y0 - 0.7)
        for k in range(0, len(stripe), 2):
            self.box("Metal1", stripe[k] - 0.08, rail[1] - 0.05, stripe[k] + 0.08, y0 + 0.1)

        # drains up to their buses
        bus_y = {"A": y0 + 0.3 * finger, "B": y0 + 0.7 * finger}
        drains = {"A": [], "B": []}
        for k in range(1, len(stripe), 2):
            name = PATTERN[k]
            drains[name].append(stripe[k])
            y = bus_y[name]
            self.via("Metal1", "Metal2", stripe[k] - 0.15, y - 0.15, stripe[k] + 0.15, y + 0.15)

        # gate pads and gate buses
        top = y0 + finger
        gate_y = {"A": top + 1.2, "B": top + 1.9}
        gates = {"A": [], "B": []}
        for i, name in enumerate(PATTERN):
            g1 = x0 + i * pitch + 0.34
            g2 = g1 + length
            gx = (g1 + g2) / 2
            gates[name].append(gx)
            self.box("GatPoly", g1, top, g2, top + 0.8)
            self.contacts(g1, top + 0.35, g2, top + 0.8)
            y = gate_y[name]
            self.box("Metal1", gx - 0.15, top + 0.5, gx + 0.15, y)
            self.via("Metal1", "Metal2", gx - 0.15, y - 0.15, gx + 0.15, y + 0.15)

        for name in "AB":
            gate, drain = devices[name]
            for net, y, xs in ((drain, bus_y[name], drains[name]), (gate, gate_y[name], gates[name])):
                # Each bus spans both trunks of its kind, so it stays the mirror image of the
                # other cell's bus although the output taps are exchanged.
                ends = [CENTRE + TRUNKS[pin] for pin in TRUNKS if pin[:2] == net[:2]]
                self.box("Metal2", min(xs + ends) - 0.2, y - 0.2, max(xs + ends) + 0.2, y + 0.2)
                self.tap_trunk(net, y)

        # taps and source rail
        if tap == "under":
            self.pcell("ptap1" if kind == "nmos" else "ntap1", x0, rail[0], w=f"{width:.3f}u", l="1u")
        self.box("Metal1", x0 + 0.07, rail[0] + 0.03, x0 + width - 0.07, rail[1] - 0.03)
        self.via("Metal1", "Metal2", x0 + 0.2, rail[0] + 0.05, x0 + width - 0.2, rail[1] - 0.05)
        offset = VSS_STRAP if source == "vss" else VREG_STRAP
        self.box("Metal2", CENTRE - offset - STRAP_WIDTH / 2, rail[0],
                 CENTRE + offset + STRAP_WIDTH / 2, rail[1])
        for side in (-1, 1):
            sx = CENTRE + side * offset
            self.via("Metal2", "Metal3", sx - STRAP_WIDTH / 2, rail[0], sx + STRAP_WIDTH / 2, rail[1])
        self.rail_top[source] = max(self.rail_top.get(source, rail[1]), rail[1])

        # wells
        if kind == "pmos" and tap == "under":
            self.box("NWell", x0 - 0.31, rail[0] - 0.24, x0 + width + 0.31, top + 0.31)
        if tap == "side":
            # The cancelling pair's well is biased from vq, so it gets its own well and taps.
            for tx in (x0 - 1.6, x0 + width + 0.6):
                self.pcell("ntap1", tx, y0, w="1u", l=f"{finger}u")
                self.via("Metal1", "Metal3", tx, y0 + 0.3, tx + 1.0, top - 0.3)
                self.box("Metal3", tx, SUPPLY["vq"][0], tx + 1.0, top - 0.3)
                self.via("Metal3", "Metal4", tx, SUPPLY["vq"][0], tx + 1.0, SUPPLY["vq"][1])
            self.box("NWell", x0 - 1.84, y0 - 0.31, x0 + width + 1.84, top + 0.31)
        return top + 2.1

    def draw(self):
        y0 = FIRST_ROW
        for kind, length, finger, dev_a, dev_b, source, tap in ROWS:
            top_bus = self.row(y0, kind, length, finger, dev_a, dev_b, source, tap)
            y0 += finger + ROW_GAP
            if tap == "side":
                # The vq taps' nBuLay must keep 3.2 um of PWell to the vreg taps' nBuLay (NBL.c).
                y0 += 1.3

        # supply straps down to the bottom
        for net, offset in (("vss", VSS_STRAP), ("vreg", VREG_STRAP)):
            low, high = SUPPLY[net]
            for side in (-1, 1):
                sx = CENTRE + side * offset
                self.box("Metal3", sx - STRAP_WIDTH / 2, low, sx + STRAP_WIDTH / 2, self.rail_top[net])
                self.via("Metal3", "Metal4", sx - STRAP_WIDTH / 2, low, sx + STRAP_WIDTH / 2, high)
        return top_bus


def draw_cross_pair(L):
    cell = L.cell("cross_pair")

    # xiq on the left, xqi mirrored on the right with its output taps exchanged
    left = Half(L, cell, 1, {"inp": "ip", "inn": "in", "outp": "qp", "outn": "qn"}, TRUNKS)
    swapped = dict(TRUNKS, outp=TRUNKS["outn"], outn=TRUNKS["outp"])
    right = Half(L, cell, -1, {"inp": "qp", "inn": "qn", "outp": "in", "outn": "ip"}, swapped)
    top_bus = left.draw()
    right.draw()

    # top channel
    track_y = {net: top_bus + 0.8 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    mirror = {"ip": "qp", "qp": "ip", "in": "qn", "qn": "in"}
    output_low = min(half.reach[pin][0] for half in (left, right) for pin in ("outp", "outn"))
    top = track_y[TRACKS[-1]] + TRACK_WIDTH / 2 + 1.0
    ports = {}
    for net in TRACKS:
        y = track_y[net]
        ends = []
        for half in (left, right):
            for pin, name in half.nets.items():
                if name != net:
                    continue
                tx = half.x(CENTRE + half.trunks[pin])
                ends.append(tx)
                low = half.reach[pin][0]
                if pin.startswith("in"):
                    L.box("Metal3", tx - 0.2, low - 0.2, tx + 0.2, top, cell)
                    L.box("Metal3", tx - 0.5, top - 1.0, tx + 0.5, top, cell)
                    ports[net] = [("Metal3", tx - 0.5, top - 1.0, tx + 0.5, top)]
                else:
                    # Output trunks share one bottom and run up to the higher track of the
                    # mirrored pair, so the exchanged nets carry the same Metal3.
                    high = max(y, track_y[mirror[net]])
                    L.box("Metal3", tx - 0.2, output_low - 0.2, tx + 0.2, high + 0.25, cell)
                L.via("Metal2", "Metal3", tx - 0.2, y - 0.25, tx + 0.2, y + 0.25, cell)
        L.box("Metal2", min(ends) - 0.2, y - TRACK_WIDTH / 2, max(ends) + 0.2, y + TRACK_WIDTH / 2, cell)

    # supply straps
    for net, (low, high) in SUPPLY.items():
        L.box("Metal4", -HALF_WIDTH, low, HALF_WIDTH, high, cell)
        ports[net] = [("Metal4", -HALF_WIDTH, low, HALF_WIDTH, high)]
    return cell, ports


if __name__ == "__main__":
    L = Layout("cross_pair_frame")
    L.write_block(*draw_cross_pair(L), sys.argv[1] if len(sys.argv) > 1 else "build/gds/cross_pair.gds")
