"""The model bench: block runs at the corner, the transistor filter's AC, then the model.

Run by the sign-off command as ``python3 -m aureate.model_bench`` from the
project root, once a corner, with SIGNOFF_DIR and the corner's variables set.
"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import characterise, model
from .measure import MeasureError

DRAWS = 200
SEED = 1


def run(folder, environment):
    folder = Path(folder)
    characterise.characterise(folder, environment)
    params = model.load_params(folder / "params.json")
    transistor = params["transistor"]
    code = transistor["code"]

    # model against transistors at the transistors' own code
    nominal = model.nominal_figures(params, code)
    figures = [
        ("irr_error_db", abs(nominal["irr_db"] - transistor["irr_db"])),
        ("edge_error_db", abs(nominal["irr_edge_db"] - transistor["irr_edge_db"])),
        ("model_irr_db", nominal["irr_db"]),
        ("model_edge_db", nominal["irr_edge_db"]),
        ("model_f0_mhz", nominal["f0_mhz"]),
        ("model_ripple_db", nominal["ripple_db"]),
        ("transistor_irr_db", transistor["irr_db"]),
        ("transistor_edge_db", transistor["irr_edge_db"]),
        ("transistor_code", code),
    ]

    # the errors that every cell shares, and the drawn pair's node wiring, as measured
    shared = params["shared"]
    figures += [
        ("shared_g_sigma_pct", 100 * shared["sigma_g_shared"]),
        ("shared_drop_sigma_mv", 1e3 * shared["sigma_drop_v"]),
        ("pole_wiring_i_ff", 1e15 * params["pole"]["c_wire_i_f"]),
        ("pole_wiring_q_ff", 1e15 * params["pole"]["c_wire_q_f"]),
    ]

    # mismatch draws, each at its own nearest code
    draws = model.monte_carlo(params, count=DRAWS, seed=SEED)
    summary = model.summary(draws)
    write_draws(folder / "draws.csv", draws)
    figures += [
        ("irr_p1_db", summary["irr_p1_db"]),
        ("edge_median_db", summary["edge_median_db"]),
        ("edge_sigma_db", summary["edge_sigma_db"]),
        ("ripple_p99_db", summary["ripple_p99_db"]),
        ("ripple_worst_db", summary["ripple_worst_db"]),
        ("ripple_worst_draw", summary["ripple_worst_draw"]),
        ("code_min", summary["code_min"]),
        ("code_max", summary["code_max"]),
    ]

    # noise and IM3 at the model's own nearest code, nominal
    nearest, _ = model.nearest_code(params)
    figures += [
        ("model_code", nearest),
        ("noise_uv", model.noise_uv(params, nearest)),
        ("im3_dbc", model.im3_dbc(params, nearest)),
    ]

    # the trim bank as the model sees it
    f0_low = model.f0_at_code(params, 0)
    f0_mid = model.f0_at_code(params, 8)
    f0_high = model.f0_at_code(params, 15)
    figures += [
        ("f0_code8_mhz", f0_mid / 1e6),
        ("trim_span_pct", 100 * (f0_low / f0_high - 1)),
    ]
    return figures


def write_draws(path, draws):
    names = list(draws)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(np.asarray(draws[name]) for name in names)):
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not np.isfinite(value):
        raise MeasureError("a model figure is not finite")
    return f"{float(value):.6g}"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder, dict(os.environ))
        lines = [f"{name} = {_format(value)}" for name, value in figures]
    except MeasureError as error:
        print(f"model: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
