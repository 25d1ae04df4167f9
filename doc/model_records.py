"""Model records too long for CI: band-edge histogram over 1,000 draws and IM3 against tone level.

Generator of doc/model_records.md and doc/model_histogram.png; run by
`make model-records`. It runs the model bench at each corner with signoff sim,
which leaves its params.json under build/records/model.
"""

import copy
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))
from aureate import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWS = 1000
SEED = 7
LEVELS_MV = (25, 50, 100, 150, 200)

runs = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/records/model"
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()


def fail(message):
    print(f"model records: {message}", file=sys.stderr)
    sys.exit(1)


# the model bench at each corner, three at once
# signoff sim also judges a row at corners that its configuration leaves out (model_trim_span
# holds at tt alone), so a missed row is recorded here, and only a run without figures fails
jobs = {}
for corner in CORNERS:
    command = ["signoff", "sim", "signoff/aureate_ladder.toml", "model", "--corner", corner,
               "--out", str(runs / corner)]
    print(" ".join(command), flush=True)
    jobs[corner] = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
missed = []
for corner, job in jobs.items():
    output, _ = job.communicate()
    if not any(line.startswith(f"model {corner}: irr_error_db=") for line in output.splitlines()):
        fail(f"the model bench at {corner} printed no figures:\n{output}")
    missed += [line for line in output.splitlines() if line.startswith("row ") and ", missed " in line]

rows = []
shared_rows = []
im3_rows = []
fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
for index, corner in enumerate(CORNERS):
    params = model.load_params(runs / corner / "spec/model" / corner / "params.json")
    results = model.monte_carlo(params, count=DRAWS, seed=SEED)
    summary = model.summary(results)
    edge = results["irr_edge_db"]
    alone = copy.deepcopy(params)
    alone["shared"].update(sigma_g_shared=0.0, sigma_rho_shared=0.0)
    unit_only = model.summary(model.monte_carlo(alone, count=DRAWS, seed=SEED))
    shared_rows.append(f"| {corner} | {params['shared']['sigma_g_shared'] * 100:.2f} "
                       f"| {params['shared']['sigma_drop_v'] * 1e3:.2f} | {summary['irr_p1_db']:.2f} "
                       f"| {summary['edge_sigma_db']:.3f} | {unit_only['irr_p1_db']:.2f} | {unit_only['edge_sigma_db']:.3f} "
                       f"| {unit_only['code_min']} to {unit_only['code_max']} |")
    rows.append(f"| {corner} | {summary['irr_p1_db']:.2f} | {np.min(edge):.2f} | {summary['edge_median_db']:.2f} "
                f"| {summary['edge_sigma_db']:.3f} | {summary['ripple_p99_db']:.3f} | {summary['ripple_worst_db']:.3f} "
                f"(draw {summary['ripple_worst_draw']}, code {summary['ripple_worst_code']}) "
                f"| {summary['code_min']} to {summary['code_max']} |")
    axis.hist(edge, bins=40, histtype="step", color=f"C{index}", label=corner)
    axis.axvline(summary["irr_p1_db"], color=f"C{index}", lw=0.6, ls=":")

    code, _ = model.nearest_code(params)
    levels = [model.im3_dbc(params, code, amplitude=level / 1e3) for level in LEVELS_MV]
    im3_rows.append(f"| {corner} | {code} | " + " | ".join(f"{value:.1f}" for value in levels) + " |")

axis.axvline(25, color="k", lw=0.8)
axis.set_xlabel("worst image rejection over 10 to 30 MHz (dB)")
axis.set_ylabel(f"draws of {DRAWS}")
axis.set_title(f"Model, {DRAWS} draws a corner, each at its own code ({commit})", fontsize=9)
axis.grid(True, alpha=0.3)
axis.legend(fontsize=8)
fig.tight_layout()
fig.savefig(root / "doc/model_histogram.png")

text = f"""# Model records

These records run the model far past what CI can afford. The model bench is run at each locked
corner with `signoff sim` (`make model-records`), which leaves its params.json from the block runs
of that corner, and the model then draws {DRAWS} mismatch samples (seed {SEED}), each at its own
nearest trim code, with the shared errors of the tuning loop and q_bias drawn as well.

## Band-edge image rejection

| Corner | First percentile (dB) | Lowest (dB) | Median (dB) | Sigma (dB) | Ripple, 99th percentile (dB) | Worst ripple (dB) | Codes |
|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}

![Histogram of the band-edge figure](model_histogram.png)

## The errors that every cell shares

The tuning loop's g error (the replica's offset over its dV, as a sigma of vreg times the cells'
dg/dvreg) and q_bias's drop move every cell together. The same draws without them show what a
model of per-unit errors alone would claim.

| Corner | Shared g error, sigma (%) | Drop, sigma (mV) | First percentile (dB) | Sigma (dB) | Without shared errors: first percentile (dB) | Sigma (dB) | Codes |
|---|---|---|---|---|---|---|---|
{chr(10).join(shared_rows)}

## IM3 against tone level

IM3 of the two complex tones at +18 and +22 MHz, nominal devices at the model's nearest code, to
first order in the cells' cubic terms. The specification's level is 100 mV peak differential a tone.
A first-order product rises 2 dB for every dB of tone level, so the higher levels are only a guide.

| Corner | Code | {" | ".join(f"{level} mV (dBc)" for level in LEVELS_MV)} |
|---|---|{"---|" * len(LEVELS_MV)}
{chr(10).join(im3_rows)}

Rows that `signoff sim` judged missed in these runs, at corners where the sign-off configuration
may not hold them: {"; ".join(missed) or "none"}.

Made by `make model-records` at commit {commit or 'unknown'}. This file is generated by
doc/model_records.py and should not be edited by hand.
"""
(root / "doc/model_records.md").write_text(text)
