"""Write the results table of the README and the datasheet from a sign-off run's spec/values.csv.

Generator of the tables between the results markers in README.md and
doc/datasheet.md; run by
`make readme` after `make signoff`.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

root = Path(__file__).resolve().parent.parent
values_csv = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/signoff/aureate_ladder/spec/values.csv"
corners = ["tt", "ss_cold", "ff_hot"]

rows = {}
for name in ("signoff/aureate_ladder.limits.toml", "signoff/aureate_ladder.toml"):
    for row in tomllib.loads((root / name).read_text()).get("spec", []):
        rows[row["name"]] = row

worst = defaultdict(dict)
views = defaultdict(set)
with open(values_csv, newline="") as stream:
    for record in csv.DictReader(stream):
        row = rows.get(record["row"])
        if row is None or not record["value"]:
            continue
        corner = record["where"].split()[0]
        value = float(record["value"])
        low = "min" in row and "max" not in row
        held = worst[record["row"]].get(corner)
        if held is None or (value < held if low else value > held):
            worst[record["row"]][corner] = value
        views[record["row"]].add(record["netlist"])


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "quoted"


lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Bench | Netlist |", "|---|---|---|---|---|---|---|---|"]
for name, row in rows.items():
    if name not in worst:
        continue
    cells = [f"{worst[name][corner]:.4g}" if corner in worst[name] else "" for corner in corners]
    bench = row["figure"].split(".")[0]
    samples = f", worst of {row['samples']} draws" if "samples" in row else ""
    kind = "stretch, " if row.get("stretch") and "min" in row else ""
    lines.append(f"| {name} | {kind}{limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                 + f" | {bench}{samples} | {', '.join(sorted(views[name]))} |")

start, end = "<!-- results: made by doc/results.py -->", "<!-- end of results -->"
for document in (root / "README.md", root / "doc/datasheet.md"):
    text = document.read_text()
    head, rest = text.split(start)
    _, tail = rest.split(end)
    document.write_text(head + start + "\n" + "\n".join(lines) + "\n" + end + tail)
