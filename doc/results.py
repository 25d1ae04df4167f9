"""Write the results table of the README and the datasheet from the sign-off runs' spec/values.csv.

Generator of the tables between the results markers in README.md and
doc/datasheet.md; run by `make readme` after `make signoff`. The arguments are
the models run's values.csv and then the pole pair's.
"""

import csv
import statistics
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

root = Path(__file__).resolve().parent.parent
values_csvs = [Path(name) for name in sys.argv[1:]] or [root / "build/signoff/aureate_ladder/spec/values.csv",
                                                       root / "build/signoff/pole_pair/spec/values.csv"]
corners = ["tt", "ss_cold", "ff_hot"]

rows = {}
for name in ("signoff/aureate_ladder.limits.toml", "signoff/aureate_ladder.toml", "signoff/pole_pair.toml"):
    for row in tomllib.loads((root / name).read_text()).get("spec", []):
        rows[row["name"]] = row

low = defaultdict(dict)
high = defaultdict(dict)
drawn = defaultdict(lambda: defaultdict(list))
views = defaultdict(set)
# the filter benches hold the drawn core; signoff's column names the rest of the netlist
FILTER_BENCHES = {"irr", "f0", "ripple", "im3", "noise", "idd", "func"}
NETLISTS = {"layout": "extracted"}
for values_csv in values_csvs:
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] not in rows or not record["value"]:
                continue
            corner = record["where"].split()[0].rstrip(",")
            value = float(record["value"])
            low[record["row"]][corner] = min(value, low[record["row"]].get(corner, value))
            high[record["row"]][corner] = max(value, high[record["row"]].get(corner, value))
            drawn[record["row"]][corner].append(value)
            netlist = NETLISTS.get(record["netlist"], record["netlist"])
            if rows[record["row"]]["figure"].split(".")[0] in FILTER_BENCHES:
                netlist = "extracted pole pair, schematic elsewhere"
            elif rows[record["row"]]["figure"].split(".")[0] == "model":
                netlist = "model, from block runs at the corner (extracted pole pair in its transistor AC)"
            elif rows[record["row"]]["figure"].split(".")[0] == "trim_span":
                netlist = "schematic array with its extracted bit-net wiring"
            views[record["row"]].add(netlist)


def shown(row, name, corner):
    """The worst value at a corner; both ends for a row with two limits."""
    if corner not in low[name]:
        return ""
    least, greatest = low[name][corner], high[name][corner]
    if "min" in row and "max" in row and least != greatest:
        return f"{least:.4g} to {greatest:.4g}"
    return f"{least:.4g}" if "min" in row and "max" not in row else f"{greatest:.4g}"


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "quoted"


commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "circuits", "benches", "aureate", "layout",
                        "signoff/aureate_ladder.toml", "signoff/pole_pair.toml"],
                       cwd=root, capture_output=True, text=True).stdout.strip()
lines = [f"Sign-off run of commit {commit or 'unknown'}" + (" with uncommitted changes" if dirty else "") + ".", "",
         "| Row | Limit | Unit | tt | ss_cold | ff_hot | Bench | Netlist |", "|---|---|---|---|---|---|---|---|"]
for name, row in rows.items():
    if name not in low:
        continue
    cells = [shown(row, name, corner) for corner in corners]
    bench = row["figure"].split(".")[0]
    spread = "range" if "min" in row and "max" in row else "worst"
    samples = f", {row.get('statistic', spread)} of {row['samples']} draws" if "samples" in row else ""
    kind = "stretch, " if row.get("stretch") and "min" in row else ""
    lines.append(f"| {name} | {kind}{limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                 + f" | {bench}{samples} | {', '.join(sorted(views[name]))} |")

# the band edge's spread: the model's 200 draws beside the transistors' own ten
sigmas = []
for corner in corners:
    draws = drawn["image_rejection_band_edge"].get(corner, [])
    model_sigma = high["model_band_edge_sigma"].get(corner)
    if len(draws) > 1 and model_sigma is not None:
        sigmas.append(f"| {corner} | {statistics.stdev(draws):.3f} ({len(draws)} draws) | {model_sigma:.3f} (200 draws) |")
if sigmas:
    lines += ["", "Sigma of the worst image rejection over 10 to 30 MHz at each corner:", "",
              "| Corner | Transistors, irr bench (dB) | Model (dB) |", "|---|---|---|"] + sigmas

start, end = "<!-- results: made by doc/results.py -->", "<!-- end of results -->"
for document in (root / "README.md", root / "doc/datasheet.md"):
    text = document.read_text()
    head, rest = text.split(start)
    _, tail = rest.split(end)
    document.write_text(head + start + "\n" + "\n".join(lines) + "\n" + end + tail)
