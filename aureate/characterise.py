"""Block and filter characterisation at one corner, written to params.json for the model."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from . import measure, model, post, wrdata
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LADDER = ROOT / "circuits" / "ladder.spice"

UNIT_DRAWS = 100
ARRAY_DRAWS = 40
PAD_DRAWS = 40
TUNE_COPIES = 30
CODES = 16
UNTRIMMED_CODE = 8

# The filter's load on vreg in unit cells: 13 in each path's ladder and 8 in
# each of the three pole pairs.
LADDER_UNITS = 50

FILTER_TOP = ROOT / "benches" / "filter_top.inc"
SPICE_SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VREG_RANGE_V = (0.8, 1.3)
DROP_RANGE_V = (0.02, 0.2)

# ladder instances whose sizes the passives and matching decks take
LADDER_SIZES = ("xp1i1", "xp1i2", "xr1ip", "xp2i1", "xp2i2", "xr2ip", "xacip", "xrip", "xwg1", "xwo1")

FIGURE = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# A failed operating point that ngspice replaces with a transient one is no DC solution.
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|transient op started", re.IGNORECASE)
SECTION = re.compile(r"(\.lib\s+\S+\s+)((?:mos|res|cap)_\w+)\s*$", re.IGNORECASE)
SEED = re.compile(r"^\.option\b.*\bseed\s*=", re.IGNORECASE | re.MULTILINE)
BLOCK_NODE = re.compile(r"xcopy1\.((?:x\w+\.)?\w+)")


class SimulationError(MeasureError):
    """A deck that failed, or a figure that it did not give."""


class Deck(Template):
    # ngspice's own variables use $, so the decks take %{name}
    delimiter = "%"


def index_list(first, last):
    return " ".join(str(index) for index in range(first, last + 1))


def run_deck(folder, deck, stem, environment, required=(), **values):
    """Fill one deck from benches/model, run it in the folder and return its printed figures."""
    text = Deck((DECKS / f"{deck}.sp").read_text()).substitute(root=ROOT, **values)
    (folder / f"{stem}.sp").write_text(text)
    try:
        with open(folder / f"{stem}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SimulationError(f"{stem}: cannot run ngspice: {error}") from None
    lines = (folder / f"{stem}.log").read_text(errors="replace").splitlines()
    trouble = next((line.strip() for line in lines if FAILURE.search(line)), None)
    if trouble:
        raise SimulationError(f"{stem}: {trouble} (see {stem}.log)")
    if result.returncode != 0:
        raise SimulationError(f"{stem}: ngspice exited with {result.returncode} (see {stem}.log)")

    figures = {}
    for line in lines:
        match = FIGURE.fullmatch(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass

    for name in required:
        if name not in figures:
            raise SimulationError(f"{stem}: no figure {name} in {stem}.log")
        if not np.isfinite(figures[name]):
            raise SimulationError(f"{stem}: {name} is not finite")
    return figures


def series(figures, prefix, count, first=1):
    return np.array([figures[f"{prefix}{index}"] for index in range(first, first + count)])


def mismatch_header(header, path):
    """The corner's header with every MOS, RES and CAP section swapped for its mismatch section."""
    text = Path(header).read_text()
    if not SEED.search(text):
        raise SimulationError(f"{header}: no .option seed line")
    lines = []
    swapped = set()
    for line in text.splitlines():
        match = SECTION.fullmatch(line.strip())
        if match:
            section = match.group(2)
            if not section.lower().endswith("_mismatch"):
                section += "_mismatch"
            swapped.add(section[:3].lower())
            line = match.group(1) + section
        lines.append(line)
    if swapped != {"mos", "res", "cap"}:
        raise SimulationError(f"{header}: no MOS, RES and CAP .lib sections to swap")
    path.write_text("\n".join(lines) + "\n")
    return path


def ladder_sizes():
    """Model and parameters of the ladder's passives, keyed by instance name."""
    sizes = {}
    for line in LADDER.read_text().splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0] not in LADDER_SIZES:
            continue
        first = next((index for index, token in enumerate(tokens) if "=" in token), None)
        if first is None or first < 2:
            raise SimulationError(f"ladder.spice: no sizes on {tokens[0]}")
        sizes[tokens[0]] = " ".join(tokens[first - 1:])
    missing = [name for name in LADDER_SIZES if name not in sizes]
    if missing:
        raise SimulationError(f"ladder.spice: no instance {', '.join(missing)}")
    return sizes


def spice_number(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|k|m|u|n|p|f)?", text.lower())
    if not match:
        raise SimulationError(f"{where}: cannot read the value {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def bench_loads():
    """The filter bench's source resistance and ADC load, differential, from its own lines."""
    values = {}
    for line in FILTER_TOP.read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0] in ("rsip", "cadc1"):
            values[tokens[0]] = spice_number(tokens[3], f"filter_top.inc {tokens[0]}")
    missing = [name for name in ("rsip", "cadc1") if name not in values]
    if missing:
        raise SimulationError(f"filter_top.inc: no line {', '.join(missing)}")

    # a resistor in series in each pin counts twice, a capacitor from each pin to ground half
    return 2 * values["rsip"], values["cadc1"] / 2


def cubic(path):
    """Linear and cubic coefficients of a DC sweep, even terms fitted alongside."""
    record = wrdata.read(path, "v-sweep")
    voltage = record.scale
    basis = np.vstack([voltage ** power for power in range(5)]).T
    coefficients, *_ = np.linalg.lstsq(basis, record.real("current"), rcond=None)
    return coefficients[1], coefficients[3]


def cell(folder, environment, common):
    names = ("vreg_v", "vq_drop_v", "unit_supply_a", "g_s", "c_in_f", "tau_s", "rho", "c_out_f",
             "c_rev_f", "noise_a2_hz", "dg_dvreg_per_v", "drho_ddrop_per_v")
    figures = run_deck(folder, "cell", "cell", environment, names, **common)

    linear, third = cubic(folder / "cubic_input.txt")
    _, output_third = cubic(folder / "cubic_output.txt")
    result = {name: figures[name] for name in names if name != "unit_supply_a"}
    result["a3_per_v2"] = float(third / linear)
    result["b3_per_v2"] = float(output_third / figures["g_s"])
    return result, figures["unit_supply_a"]


def matching(folder, environment, common, mismatch, unit, sizes):
    instances = (
        [f"xunit{k} inp inn opd ond vreg well 0 unit_draw" for k in range(1, UNIT_DRAWS + 1)]
        + [f"xtrim{k} high 0 trim_draw" for k in range(1, ARRAY_DRAWS + 1)]
        + [f"xpad{k} 0 pad_draw" for k in range(1, PAD_DRAWS + 1)]
    )
    required = ([f"g_{k}" for k in range(1, UNIT_DRAWS + 1)]
                + [f"gout_{k}" for k in range(1, UNIT_DRAWS + 1)]
                + [f"c_trim_{k}" for k in range(1, ARRAY_DRAWS + 1)]
                + [f"c_pad_{k}" for k in range(1, PAD_DRAWS + 1)])
    figures = run_deck(
        folder, "matching", "matching", environment, required, **{**common, "header": mismatch},
        vreg=f"{unit['vreg_v']:.6f}", well=f"{unit['vreg_v'] + unit['vq_drop_v']:.6f}",
        xr1ip=sizes["xr1ip"], xp1i1=sizes["xp1i1"], xp1i2=sizes["xp1i2"],
        instances="\n".join(instances), units=index_list(1, UNIT_DRAWS),
        arrays=index_list(1, ARRAY_DRAWS), pads=index_list(1, PAD_DRAWS))

    g = series(figures, "g_", UNIT_DRAWS)
    rho = series(figures, "gout_", UNIT_DRAWS) / g
    trim = series(figures, "c_trim_", ARRAY_DRAWS)
    pad = series(figures, "c_pad_", PAD_DRAWS)
    return {
        "draws": UNIT_DRAWS,
        "sigma_g": float(np.std(g, ddof=1) / np.mean(g)),
        "sigma_rho": float(np.std(rho, ddof=1)),
        "sigma_c_trim": float(np.std(trim, ddof=1) / np.mean(trim)),
        "sigma_c_pad": float(np.std(pad, ddof=1) / np.mean(pad)),
    }


def passives(folder, environment, common, sizes):
    arrays = []
    for code in range(CODES):
        pins = " ".join("high" if code >> bit & 1 else "low" for bit in range(4))
        arrays.append(f"xdrive_trim{code} trim{code}_p trim{code}_n drive")
        arrays.append(f"xtrim{code} trim{code}_p trim{code}_n {pins} 0 trim_wired")
    required = ([f"c_trim_{code}" for code in range(CODES)] + [f"r_trim_{code}" for code in range(CODES)]
                + ["c_pad1", "r_pad1", "c_pad2", "r_pad2", "c_couple", "r_bias", "c_gate_wire", "c_out_wire"])
    figures = run_deck(folder, "passives", "passives", environment, required, **common, **sizes,
                       arrays="\n".join(arrays))
    r_source, c_adc = bench_loads()

    return {
        "trim": {
            "c_f": series(figures, "c_trim_", CODES, 0).tolist(),
            "r_ohm": series(figures, "r_trim_", CODES, 0).tolist(),
        },
        "pads": {
            "node1": {"c_f": figures["c_pad1"], "r_ohm": figures["r_pad1"]},
            "node2": {"c_f": figures["c_pad2"], "r_ohm": figures["r_pad2"]},
        },
        "input": {
            "c_couple_f": figures["c_couple"],
            "r_bias_ohm": figures["r_bias"],
            "c_wire_f": figures["c_gate_wire"],
            "r_source_ohm": r_source,
        },
        "output": {"c_adc_f": c_adc, "c_wire_f": figures["c_out_wire"]},
    }


def pole(folder, environment, common, unit, trim):
    """Wiring of one drawn pole pair on each path's node, beyond its trim array and cells."""
    figures = run_deck(folder, "pole", "pole", environment, ("c_node_i", "c_node_q"), **common,
                       vreg=f"{unit['vreg_v']:.6f}", well=f"{unit['vreg_v'] + unit['vq_drop_v']:.6f}")

    # each path's node carries the input of one cross-coupling cell and the output of the other
    wiring = {}
    for path in model.PATHS:
        cells = sum(size * (unit["c_in_f"] * (source == path) + unit["c_out_f"] * (target == path))
                    for _, size, _, source, target, _ in model.CROSS)
        node = figures[f"c_node_{path.lower()}"]
        wiring[f"c_wire_{path.lower()}_f"] = node - trim["c_f"][UNTRIMMED_CODE] - cells
    return wiring


def check_range(stem, what, values, low, high):
    outside = [(index + 1, value) for index, value in enumerate(values) if not low <= value <= high]
    if outside:
        index, value = outside[0]
        raise SimulationError(f"{stem}: copy {index} has {what} {value:.4g} V, outside {low} to {high} V")


def tune_copies(folder, environment, common, mismatch, load, count, nodeset):
    """vreg and the drop of q_bias for each copy, and the block nodes of the first."""
    instances = []
    for k in range(1, count + 1):
        instances.append(f"xcopy{k} vdd 0 tune_copy")
        instances.append(".nodeset " + " ".join(f"v(xcopy{k}.{node})={value}" for node, value in nodeset.items()))
    stem = "shared" if mismatch else "shared_nominal"
    required = [f"vreg_{k}" for k in range(1, count + 1)] + [f"drop_{k}" for k in range(1, count + 1)]
    header = {"header": mismatch} if mismatch else {}
    figures = run_deck(folder, "shared", stem, environment, required, **{**common, **header},
                       load=f"{load:.2f}", instances="\n".join(instances), copies=index_list(1, count),
                       dump_nodes=0 if mismatch else 1)

    vreg = series(figures, "vreg_", count)
    drop = series(figures, "drop_", count)
    check_range(stem, "vreg", vreg, *VREG_RANGE_V)
    check_range(stem, "a drop", drop, *DROP_RANGE_V)
    nodes = {}
    for name, value in figures.items():
        match = BLOCK_NODE.fullmatch(name)
        if match:
            nodes[match.group(1)] = f"{value:.6g}"
    return vreg, drop, nodes


def shared(folder, environment, common, mismatch, unit, unit_supply):
    load = unit["vreg_v"] / (LADDER_UNITS * unit_supply)

    # Every draw starts from the nominal copy's block nodes. With only the three
    # nodesets of filter_top.inc, the 30 copies needed gmin stepping and twice the time.
    start = {"vreg": "1.03", "vref": "0.31", "vcm": "0.45"}
    _, _, nodes = tune_copies(folder, environment, common, None, load, 1, start)
    vreg, drop, _ = tune_copies(folder, environment, common, mismatch, load, TUNE_COPIES, nodes)

    sigma_vreg = float(np.std(vreg, ddof=1))
    sigma_drop = float(np.std(drop, ddof=1))
    params = {
        "draws": TUNE_COPIES,
        "sigma_vreg_v": sigma_vreg,
        "sigma_drop_v": sigma_drop,
        "sigma_g_shared": unit["dg_dvreg_per_v"] * sigma_vreg,
        "sigma_rho_shared": unit["drho_ddrop_per_v"] * sigma_drop,
    }
    return params


def transistor(folder, environment, common):
    for stale in folder.glob("ac_code*.txt"):
        stale.unlink()
    run_deck(folder, "filter", "filter", environment, ("vreg_v", "trim_code"), **common)

    code, centres, responses = post.trimmed(folder)
    frequency, positive, negative = responses[code]
    edge, _ = measure.worst_image_rejection_db(frequency, positive, negative, *measure.IMAGE_BAND)
    return {
        "code": int(code),
        "irr_db": measure.image_rejection_db(frequency, positive, negative, measure.TARGET_CENTRE),
        "irr_edge_db": edge,
        "f0_mhz": centres[code] / 1e6,
        "ripple_db": measure.ripple_db(frequency, positive),
        "frequency_hz": [float(value) for value in frequency],
        "power_pos": [float(value) for value in positive],
        "power_neg": [float(value) for value in negative],
    }


def check_finite(value, where):
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        for item in value:
            check_finite(item, where)
    elif isinstance(value, (int, float)) and not np.isfinite(value):
        raise SimulationError(f"{where} is not finite")


def setting(environment, name):
    value = environment.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def characterise(folder, environment):
    """Run every deck at the corner, write params.json in the folder and return its content."""
    folder = Path(folder).resolve()
    environment = {**os.environ, **environment}
    common = {
        "header": setting(environment, "SIGNOFF_HEADER"),
        "netlist": setting(environment, "SIGNOFF_NETLIST"),
    }
    try:
        temp_c = float(setting(environment, "SIGNOFF_TEMP"))
        vdd_v = float(setting(environment, "SIGNOFF_VDD"))
    except ValueError:
        raise SimulationError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    (folder / "params.json").unlink(missing_ok=True)
    mismatch = mismatch_header(common["header"], folder / "header_mismatch.spice")
    sizes = ladder_sizes()

    unit, unit_supply = cell(folder, environment, common)
    params = {
        "corner": setting(environment, "SIGNOFF_CORNER"),
        "process": setting(environment, "SIGNOFF_PROCESS"),
        "temp_c": temp_c,
        "vdd_v": vdd_v,
        "cell": unit,
        "matching": matching(folder, environment, common, mismatch, unit, sizes),
    }
    params["shared"] = shared(folder, environment, common, mismatch, unit, unit_supply)
    params.update(passives(folder, environment, common, sizes))
    params["pole"] = pole(folder, environment, common, unit, params["trim"])
    params["transistor"] = transistor(folder, environment, common)

    check_finite(params, "params")
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def figures(params):
    """Scalar figures to print: the transistor's under their own names, the rest by section."""
    lines = []
    for name, value in params["transistor"].items():
        if not isinstance(value, list):
            lines.append((name, value))
    for section in ("cell", "matching", "shared", "pads", "input", "output", "pole"):
        for name, value in params[section].items():
            if isinstance(value, dict):
                lines += [(f"{section}_{name}_{key}", item) for key, item in value.items()]
            else:
                lines.append((f"{section}_{name}", value))
    for code in (0, 8, 15):
        lines.append((f"trim_c{code}_f", params["trim"]["c_f"][code]))
        lines.append((f"trim_r{code}_ohm", params["trim"]["r_ohm"][code]))
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("characterise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        params = characterise(folder, dict(os.environ))
    except MeasureError as error:
        print(f"characterise: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures(params):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
