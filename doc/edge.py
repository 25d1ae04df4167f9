"""Makes the Butterworth edge table of doc/design_review.rst: ripple and band-edge image rejection against the edge.

The ladder is solved as complex nodal equations in units of g. A trim residual
scales every capacitor together, while the cross-coupling cells, which are
transconductors, stay put. Run as `python3 doc/edge.py`.
"""

import numpy as np

F_IF = 20e6
RESIDUAL = 0.0135
G = 1.0

# Unit cells (g/2 each) hung on nodes 1, 2 and 3, each adding rho*g/2 to its
# node. The terminations of nodes 1 and 3 are short by the residual at the
# centre (gm_cell at tt gives +0.19% of a unit's g), node 2 has none.
UNITS = np.array([11, 6, 8])
CENTRE = 0.0019
SPREAD = 0.0025
TAKEN = np.array([CENTRE, 0.0, CENTRE])

# fixed grids: residual, rho and frequency
residuals = np.linspace(-RESIDUAL, RESIDUAL, 11)
rhos = np.linspace(CENTRE - SPREAD, CENTRE + SPREAD, 5)
edges = np.arange(9.80e6, 10.0e6 + 1, 0.05e6)
passband = np.arange(12e6, 28e6 + 1, 10e3)
band = np.arange(10e6, 30e6 + 1, 10e3)


def response(f, edge, residual=0.0, rho=CENTRE, taken=TAKEN):
    """Complex output v3/vin at complex frequency f (negative f is the image side)."""
    f = np.asarray(f, float)
    c = G / (2 * np.pi * edge)
    scale = 1 / (1 + residual)
    y = 1j * 2 * np.pi * f * scale * c - 1j * 2 * np.pi * F_IF * c
    loss = (rho - taken) * G / 2 * UNITS

    # node 1: input 1.5g, source termination g, gyrator from node 2 (g)
    # node 2: gyrators from nodes 1 and 3 (g/2 each)
    # node 3: gyrator from node 2 (g), load termination g
    nodal = np.zeros((f.size, 3, 3), complex)
    nodal[:, 0, 0] = y + G + loss[0]
    nodal[:, 0, 1] = G
    nodal[:, 1, 0] = -G / 2
    nodal[:, 1, 1] = y + loss[1]
    nodal[:, 1, 2] = G / 2
    nodal[:, 2, 1] = -G
    nodal[:, 2, 2] = y + G + loss[2]
    drive = np.zeros((f.size, 3, 1), complex)
    drive[:, 0, 0] = 1.5 * G
    return np.linalg.solve(nodal, drive)[:, 2, 0]


def db(x):
    return 20 * np.log10(np.abs(x))


def ripple(edge, residual, rho):
    gain = db(response(passband, edge, residual, rho))
    return gain.max() - gain.min()


def band_edge_rejection(edge, residual, rho, taken=TAKEN):
    return (db(response(band, edge, residual, rho, taken)) - db(response(-band, edge, residual, rho, taken))).min()


# checks against the ideal ladder at a 10 MHz edge
ideal_ladder = dict(residual=0.0, rho=0.0, taken=0.0)
droop = (db(response([F_IF], 10e6, **ideal_ladder))
         - db(response([F_IF + 8e6, F_IF - 8e6], 10e6, **ideal_ladder))).max()
image = (db(response([F_IF], 10e6, **ideal_ladder)) - db(response([-F_IF], 10e6, **ideal_ladder)))[0]
assert abs(droop - 1.01) < 0.01, droop
assert abs(image - 36.1) < 0.05, image
assert abs(band_edge_rejection(10e6, **ideal_ladder) - 25.6) < 0.05

rows = []
for edge in edges:
    ideal = [(ripple(edge, r, CENTRE), band_edge_rejection(edge, r, CENTRE)) for r in residuals]
    lossy = [(ripple(edge, r, p), band_edge_rejection(edge, r, p)) for r in residuals for p in rhos]
    rows.append((edge / 1e6, max(x[0] for x in ideal), min(x[1] for x in ideal),
                 max(x[0] for x in lossy), min(x[1] for x in lossy)))

widths = (10, 11, 14, 11, 14)
rule = "  ".join("=" * w for w in widths)
print(rule)
print(f"{'Edge':<{widths[0]}}  {'Residual at its centre':<{widths[1] + widths[2] + 2}}  rho 0.19 ± 0.25% of g")
print("  ".join("-" * w for w in widths[:1]) + "  " + "-" * (widths[1] + widths[2] + 2) + "  " + "-" * (widths[3] + widths[4] + 2))
print("  ".join(f"{h:<{w}}" for h, w in zip(("(MHz)", "Ripple (dB)", "Band edge (dB)", "Ripple (dB)", "Band edge (dB)"), widths)))
print(rule)
for row in rows:
    print("  ".join(f"{x:<{w}.2f}" for x, w in zip(row, widths)).rstrip())
print(rule)
