"""Area by block from the drawn pole pair and the netlists; writes doc/area.md. Needs klayout's Python."""

import ast
import operator
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parent.parent
gds = root / "build/gds/pole_pair.gds"
transistors = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
plates = {"cap_cmim", "rppd", "rhigh"}
wiring = {"cparasitic"}
# the kit's substrate pnp, counted by its collector area (the kit's default ac)
bipolars = {"pnpmpa": 13.33e-12}
allowed = {"transistor": {"w", "l", "ng", "m"}, "plate": {"w", "l", "m"}, "wiring": {"c"},
           "bipolar": {"a", "p", "ac", "pc", "m"}}
scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(Exception):
    pass


# netlist reading

def read_netlists(folder):
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$")[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise AreaError(f"{path.name}: continuation with no line before it")
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)

        current = None
        for line in lines:
            tokens = re.findall(r"[^\s{]*\{[^}]*\}|\S+", re.sub(r"\s*=\s*", "=", line))
            if tokens[0] == ".subckt":
                if current:
                    raise AreaError(f"{path.name}: .subckt {tokens[1]} inside {current['name']}")
                ports = [token for token in tokens[2:] if "=" not in token]
                defaults = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
                current = {"name": tokens[1], "ports": ports, "defaults": defaults, "instances": [], "file": path.name}
            elif tokens[0] == ".ends":
                if not current:
                    raise AreaError(f"{path.name}: .ends with no .subckt")
                subcircuits[current["name"]] = current
                current = None
            elif current and tokens[0].startswith("x"):
                nodes = [token for token in tokens[1:] if "=" not in token]
                values = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                current["instances"].append({"name": tokens[0], "nodes": nodes[:-1], "model": nodes[-1],
                                             "values": values})
            else:
                raise AreaError(f"{path.name}: cannot read the line '{line}'")
        if current:
            raise AreaError(f"{path.name}: .subckt {current['name']} has no .ends")
    return subcircuits


def number(match):
    value = float(match[1])
    suffix = match[2] or ""
    for name in ("meg", "mil"):
        if suffix.startswith(name):
            return repr(value * scales[name])
    return repr(value * scales.get(suffix[:1], 1.0))


def evaluate(text, scope, where):
    """A parameter value as a number, with SPICE suffixes and the names in scope."""
    expression = text.strip("{}'\"")
    expression = re.sub(r"(?<![a-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", number, expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise AreaError(f"{where}: '{text}' uses {node.id}, which has no value")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in operators:
            return operators[type(node.op)](walk(node.operand))
        raise AreaError(f"{where}: cannot evaluate '{text}'")

    try:
        return walk(ast.parse(expression.replace("^", "**"), mode="eval"))
    except SyntaxError:
        raise AreaError(f"{where}: cannot evaluate '{text}'") from None


def flatten(subcircuits, name, scope=None, path="", skip=()):
    """Every leaf device under a subcircuit: (path, model, nodes, area in um2)."""
    block = subcircuits[name]
    inner = {key: evaluate(value, {}, f"{name} default {key}") for key, value in block["defaults"].items()}
    inner.update(scope or {})
    devices = []
    for instance in block["instances"]:
        where = f"{block['file']}: {path}{instance['name']}"
        model = instance["model"]
        if model in subcircuits:
            if model in skip:
                continue
            unknown = set(instance["values"]) - set(subcircuits[model]["defaults"])
            if unknown:
                raise AreaError(f"{where}: {model} has no parameter {', '.join(sorted(unknown))}")
            values = {key: evaluate(value, inner, where) for key, value in instance["values"].items()}
            devices += flatten(subcircuits, model, values, f"{path}{instance['name']}.")
            continue

        kind = "transistor" if model in transistors else "plate" if model in plates else \
            "wiring" if model in wiring else "bipolar" if model in bipolars else None
        if kind is None:
            raise AreaError(f"{where}: unknown model {model}")
        unknown = set(instance["values"]) - allowed[kind]
        if unknown:
            raise AreaError(f"{where}: unexpected parameter {', '.join(sorted(unknown))} on {model}")
        values = {key: evaluate(value, inner, where) for key, value in instance["values"].items()}
        area = 0.0
        if kind == "bipolar":
            area = values.get("ac", bipolars[model]) * values.get("m", 1.0) * 1e12
        elif kind != "wiring":
            if "w" not in values or "l" not in values:
                raise AreaError(f"{where}: {model} needs w and l")
            area = values["w"] * values["l"] * values.get("m", 1.0) * 1e12
            if not area > 0:
                raise AreaError(f"{where}: area {area} um2")
        devices.append((path + instance["name"], model, instance["nodes"], area))
    return devices


def drawn_area(path):
    if not path.is_file():
        raise AreaError(f"there is no file {path.relative_to(root)} (make layout)")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "pole_pair":
        raise AreaError(f"{path.name}: top cells are {[cell.name for cell in tops]}, not pole_pair alone")
    box = tops[0].dbbox()
    if box.empty() or not box.width() > 0 or not box.height() > 0:
        raise AreaError(f"{path.name}: pole_pair has an empty bounding box")
    return box.width(), box.height()


def is_decoupling(device):
    """The regulator's gate capacitor: an lv NMOS with its gate on vreg and every other pin on vss."""
    _, model, nodes, _ = device
    return model == "sg13_lv_nmos" and nodes[1] == "vreg" and {nodes[0], nodes[2], nodes[3]} == {"vss"}


def main():
    subcircuits = read_netlists(root / "circuits")
    for name in ("aureate_ladder", "ladder", "pole_pair", "gm_tune", "ldo", "q_bias"):
        if name not in subcircuits:
            raise AreaError(f"circuits/ holds no subcircuit {name}")

    # the top holds the four blocks and its own wiring, nothing else
    top_blocks = {instance["model"] for instance in subcircuits["aureate_ladder"]["instances"]} - wiring
    if top_blocks != {"ladder", "gm_tune", "ldo", "q_bias"}:
        raise AreaError(f"aureate_ladder holds {sorted(top_blocks)}, not ladder, gm_tune, ldo and q_bias")

    pole_pairs = [instance for instance in subcircuits["ladder"]["instances"] if instance["model"] == "pole_pair"]
    width, height = drawn_area(gds)
    pole_pair_drawn = width * height
    pole_pair_devices = sum(device[3] for device in flatten(subcircuits, "pole_pair"))

    ladder_rest = sum(device[3] for device in flatten(subcircuits, "ladder", skip={"pole_pair"}))
    regulator = flatten(subcircuits, "ldo")
    decoupling = [device for device in regulator if is_decoupling(device)]
    if not decoupling:
        raise AreaError("ldo.spice has no lv NMOS gate capacitor on vreg")
    decoupling_area = sum(device[3] for device in decoupling)
    regulator_rest = sum(device[3] for device in regulator) - decoupling_area

    rows = [
        ("pole_pair", "drawn, bounding box", pole_pair_drawn, len(pole_pairs)),
        ("ladder outside its pole pairs", "devices", ladder_rest, 1),
        ("gm_tune", "devices", sum(device[3] for device in flatten(subcircuits, "gm_tune")), 1),
        ("ldo without its vreg decoupling", "devices", regulator_rest, 1),
        ("ldo vreg decoupling", "devices", decoupling_area, 1),
        ("q_bias", "devices", sum(device[3] for device in flatten(subcircuits, "q_bias")), 1),
    ]
    total = sum(each * count for _, _, each, count in rows)

    # every device of the top is counted once, either here or inside a drawn pole pair
    whole = sum(device[3] for device in flatten(subcircuits, "aureate_ladder"))
    counted = total - len(pole_pairs) * (pole_pair_drawn - pole_pair_devices)
    if abs(whole - counted) > 1e-6 * whole:
        raise AreaError(f"the blocks' device area ({counted:.1f} um2) is not the top's ({whole:.1f} um2)")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise AreaError("no git commit to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "circuits", "layout"],
                           cwd=root, capture_output=True, text=True).stdout.strip()

    lines = [
        "# Area by block",
        "",
        f"The filter has {len(pole_pairs)} pole pairs, one for each ladder node, and they are the only block drawn so far.",
        f"Each is {width:.2f} x {height:.2f} um in build/gds/pole_pair.gds. The other blocks are still schematics, so",
        "their area is the sum of their devices (W x L of every MOSFET, with W as the netlist gives it for all",
        "fingers, w x l of every cap_cmim, rppd and rhigh, and the collector area of every pnpMPA, 13.33 um2 by",
        "default). The kit's cparasitic is wiring and counts none.",
        "The ladder's line holds its input cells, gyrators, terminations, coupling capacitors, bias resistors",
        "and node pads. The regulator's vreg decoupling (lv NMOS gate capacitance) is listed apart from the",
        f"rest of ldo, and it is {100 * decoupling_area / total:.0f}% of the total.",
        "",
        "| Block | Basis | Each (um2) | Count | Area (um2) |",
        "|---|---|---|---|---|",
    ]
    for block, basis, each, count in rows:
        lines.append(f"| {block} | {basis} | {each:,.0f} | {count} | {each * count:,.0f} |")
    lines += [
        f"| Total | | | | {total:,.0f} |",
        "",
        "Note that device area is not drawn area. It leaves out wiring, spacing and wells, so a drawn block",
        f"will be larger. The pole pair's own devices come to {pole_pair_devices:,.0f} um2, against "
        f"{pole_pair_drawn:,.0f} um2 drawn.",
        "",
        f"Made by `make area` at commit {commit}" + (" with uncommitted changes" if dirty else "")
        + ". This file is generated by doc/area.py and should not be edited by hand.",
    ]
    (root / "doc/area.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
