"""Kit access for the layout scripts: the IHP SG13G2 PCells (library SG13_dev),
placed one at a time, and the boxes, vias and port labels that the scripts
draw around them. Units are um; the database unit is 1 nm."""
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"),
                os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# layer: (GDS layer, datatype); pins are datatype 2, their text datatype 25
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut between METALS[i] and METALS[i+1]: size, spacing, enclosure below, enclosure above
# (SG13G2 Layout Rules: V1 and Vn a, b1, c1; TV1 a, b, c, d; TV2 a, b, c, d)
CUTS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05),
        ("Via3", 0.19, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.29, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.10, 0.42), ("TopVia2", 0.90, 1.06, 0.50, 0.50)]
# least width and a safe spacing a metal (M1 a, e; Mn a, e; TM1 a, b; TM2 a, b)
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24,
         "TopMetal1": 1.64, "TopMetal2": 2.0}


def nm(x):
    """um to database units on the 5 nm grid"""
    return int(round(x * 200.0)) * 5


class Layout:
    """One GDS with a top cell; every shape goes into the cell given or the top."""

    def __init__(self, top):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(top)
        self.layer = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.pin = {m: self.ly.layer(LAYERS[m][0], 2) for m in METALS}
        self.text = {m: self.ly.layer(LAYERS[m][0], 25) for m in METALS}

    def cell(self, name):
        return self.ly.create_cell(name)

    def pcell(self, kind, x, y, rot=0, mirror=False, into=None, **params):
        """Place one SG13_dev PCell with its origin at (x, y); returns its bbox in um."""
        c = self.ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if c is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        t = db.Trans(rot, mirror, nm(x), nm(y))
        (into or self.top).insert(db.CellInstArray(c.cell_index(), t))
        return c.bbox().transformed(t).to_dtype(self.ly.dbu)

    def box(self, layer, x1, y1, x2, y2, into=None):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        (into or self.top).shapes(self.layer[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def wire(self, layer, pts, w, into=None):
        """A Manhattan path of width w through the points, ends extended by w/2."""
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            self.box(layer, min(xa, xb) - w / 2, min(ya, yb) - w / 2,
                     max(xa, xb) + w / 2, max(ya, yb) + w / 2, into)

    def cuts(self, cut, size, space, x1, y1, x2, y2, into=None):
        """As many cuts as fit in the box, centred."""
        n = max(1, int((x2 - x1 + space) // (size + space)))
        m = max(1, int((y2 - y1 + space) // (size + space)))
        x0 = (x1 + x2) / 2 - (n * size + (n - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (m * size + (m - 1) * space) / 2
        for i in range(n):
            for j in range(m):
                xa = x0 + i * (size + space)
                ya = y0 + j * (size + space)
                self.box(cut, xa, ya, xa + size, ya + size, into)

    def via(self, bottom, top, x1, y1, x2, y2, into=None):
        """Vias from metal bottom up to metal top, filling the box, with the metal
        between drawn over the box; the box must hold one cut with its enclosures."""
        i, j = METALS.index(bottom), METALS.index(top)
        for k in range(i, j):
            cut, size, space, enc_b, enc_t = CUTS[k]
            enc = max(enc_b, enc_t)
            self.cuts(cut, size, space, x1 + enc, y1 + enc, x2 - enc, y2 - enc, into)
        for k in range(i, j + 1):
            self.box(METALS[k], x1, y1, x2, y2, into)

    def contacts(self, x1, y1, x2, y2, into=None):
        """Cont with Metal1 over a box of Activ or GatPoly that encloses them by 0.07 um"""
        self.cuts("Cont", 0.16, 0.20, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, into)
        self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02, into)

    def port(self, metal, name, x1, y1, x2, y2):
        """A port of the top cell: metal, its pin shape and its label"""
        self.box(metal, x1, y1, x2, y2)
        self.top.shapes(self.pin[metal]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        self.top.shapes(self.text[metal]).insert(
            db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))
        self.top.shapes(self.layer[metal]).insert(
            db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))

    def write_block(self, cell, ports, path):
        """Write one drawn block alone: it becomes the top cell, labelled at its ports."""
        self.ly.delete_cell(self.top.cell_index())
        self.top = cell
        for name, rects in ports.items():
            for metal, x1, y1, x2, y2 in rects:
                self.port(metal, name, x1, y1, x2, y2)
        self.write(path)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)
