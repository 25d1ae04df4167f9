"""Centre frequency over temperature with the trim code held from 27 C; writes doc/drift.md and doc/drift.png."""

import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
config = "signoff/aureate_ladder.toml"
corners = ["tt", "ss_cold", "ff_hot"]
temperatures = [-40, 27, 125]
target_mhz = 20.0


def fail(message):
    print(f"drift: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(bench, corner, settings, out):
    """One signoff sim; the figures of each run, keyed by its --at settings."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out]
    for name, values in settings.items():
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    if bench == "f0":
        command += ["--samples", "0"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if "there is no file" in done.stdout + done.stderr:
        fail(f"{bench} at {corner} ran without the drawn pole pair (make layout)")

    runs = {}
    for line in done.stdout.splitlines():
        match = re.match(rf"{bench} {corner}((?: \w+=\S+)*): (.*)", line)
        if not match:
            continue
        label = dict(re.findall(r"(\w+)=(\S+)", match[1]))
        if set(settings) - set(label):
            fail(f"cannot read the run label in '{line}'")
        key = tuple(float(label[name]) for name in settings)
        if "ngspice" in match[2] or "exited" in match[2]:
            fail(f"{bench} at {corner} {match[1].strip()}: {match[2]}")
        runs[key] = dict(re.findall(r"(\w+)=([^,]+)", match[2]))

    # signoff sim also exits 1 when a row misses its limit, which is a result to record, not a failed run
    verdicts = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    missed = [line for line in verdicts if re.match(r"row \S+, missed ", line)]
    unread = [line for line in verdicts if not re.match(r"row \S+, (met|missed|measured) ", line)]
    if unread:
        fail(unread[0])
    if done.returncode != 0 and not missed:
        fail(f"{bench} at {corner} exited with {done.returncode}; see {out}")
    for line in missed:
        print(f"drift: {line}", file=sys.stderr)

    for combination in itertools.product(*settings.values()):
        key = tuple(float(value) for value in combination)
        if key not in runs:
            fail(f"{bench} at {corner} printed no figures for {key}")
    return runs


def figure(runs, key, name, bench, corner):
    text = runs[key].get(name)
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{bench} at {corner} {key}: {name} is {text!r}")
    if not math.isfinite(value):
        fail(f"{bench} at {corner} {key}: {name} is {value}")
    return value


rows = []
for corner in corners:
    # nearest code at 27 C
    trimmed = simulate("f0", corner, {"temp": [27]}, f"build/drift/{corner}_trim")
    code = figure(trimmed, (27.0,), "code", "f0", corner)
    trimmed_mhz = figure(trimmed, (27.0,), "f0_mhz", "f0", corner)
    if code != int(code) or not 0 <= code <= 15:
        fail(f"f0 at {corner} chose code {code}")
    code = int(code)

    # that code held over temperature
    held = simulate("f0_held", corner, {"code": [code], "temp": temperatures}, f"build/drift/{corner}_held")
    centres = []
    for temperature in temperatures:
        key = (float(code), float(temperature))
        if figure(held, key, "code", "f0_held", corner) != code:
            fail(f"f0_held at {corner} {temperature} C did not hold code {code}")
        centres.append(figure(held, key, "f0_mhz", "f0_held", corner))

    # The two benches measure the same response in different code (ngspice meas against
    # the Python edges), so at 27 C they must agree to well within a trim step.
    held_mhz = centres[temperatures.index(27)]
    if abs(held_mhz - trimmed_mhz) > 0.05:
        fail(f"{corner}: f0_held gives {held_mhz:.3f} MHz at code {code} and 27 C, f0 gave {trimmed_mhz:.3f} MHz")

    worst = max(centres, key=lambda centre: abs(centre - target_mhz))
    rows.append((corner, code, centres, 100 * (worst - target_mhz) / target_mhz))

commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "circuits", "benches", "aureate",
                        "layout", "signoff/aureate_ladder.toml"],
                       cwd=root, capture_output=True, text=True).stdout.strip()
if not commit:
    fail("no git commit to name")

lines = [
    "# Centre frequency at a held trim code",
    "",
    "The tuning loop holds every cell's g to 1/Rref over temperature, but the capacitor trim is a static",
    "code that is set once. We choose it at 27 C and then leave it alone, so any drift of the centre",
    "frequency with temperature is what the loop does not take out. To see how large that is, each",
    "locked process corner is trimmed at 27 C with the f0 bench (nearest code), and the f0_held bench",
    "then runs at that code at -40, 27 and 125 C. Each corner keeps its own supply, passives and trim",
    "logic level, and only the temperature moves. f0 is the midpoint of the half-power edges of the",
    "positive response, measured as in the f0 bench. The runs use nominal devices (no mismatch) with the",
    "extracted pole pair in every ladder node and schematics elsewhere. A single run can be repeated by",
    "hand, for example:",
    "",
    "```",
    f"signoff sim {config} f0_held --corner tt --at code=8 --at temp=-40,27,125",
    "```",
    "",
    "| Corner | Code | f0 at -40 C (MHz) | f0 at 27 C (MHz) | f0 at 125 C (MHz) | Largest deviation from 20 MHz (%) |",
    "|---|---|---|---|---|---|",
]
for corner, code, centres, deviation in rows:
    lines.append(f"| {corner} | {code} | " + " | ".join(f"{centre:.3f}" for centre in centres) + f" | {deviation:+.2f} |")
lines += [
    "",
    f"Made by `make drift` at commit {commit}" + (" with uncommitted changes" if dirty else "")
    + ". This file is generated by doc/drift.py and should not be edited by hand.",
]
(root / "doc/drift.md").write_text("\n".join(lines) + "\n")

# the curves of the datasheet
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
for index, (corner, code, centres, _) in enumerate(rows):
    axis.plot(temperatures, centres, f"C{index}o-", label=f"{corner}, code {code}")
axis.axhspan(target_mhz * 0.98, target_mhz * 1.02, color="0.92")
axis.set_xlabel("temperature (C)")
axis.set_ylabel("f0 (MHz)")
axis.set_title(f"f0 with the code held from 27 C (f0_held bench, extracted pole pair, commit {commit})", fontsize=8)
axis.grid(True, alpha=0.3)
axis.legend(fontsize=8)
fig.tight_layout()
fig.savefig(root / "doc/drift.png")
