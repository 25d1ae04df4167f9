"""Nodal model of the ladder, built from the figures of one characterised corner."""

import json
import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CODES = 16
UNTRIMMED_CODE = 8

SEARCH_SWEEP = np.linspace(0, 60e6, 241)
FIGURE_SWEEP = np.linspace(0, 60e6, 1201)
NOISE_BAND = (10e6, 30e6)
NOISE_SWEEP = np.linspace(*NOISE_BAND, 201)
IM3_AMPLITUDE = 0.1

PATHS = ("I", "Q")
NODES = ("g", "1", "2", "3")

# Cells of one path, as in circuits/ladder.spice
LADDER = (
    # name, size, gscale, input node, output node, sign
    ("in", 3, 1.0, "g", "1", +1),
    ("t1", 2, 0.990, "1", "1", -1),
    ("g21", 2, 1.0, "2", "1", -1),
    ("g12", 1, 1.0, "1", "2", +1),
    ("g32", 1, 1.0, "3", "2", -1),
    ("g23", 2, 1.0, "2", "3", +1),
    ("t3", 2, 0.992, "3", "3", -1),
)

# Cross-coupling of every ladder node, as in circuits/pole_pair.spice
CROSS = (
    # name, size, gscale, input path, output path, sign
    ("iq", 4, 1.0, "I", "Q", +1),
    ("qi", 4, 1.0, "Q", "I", -1),
)
CROSS_NODES = ("1", "2", "3")

Cell = namedtuple("Cell", "name size gscale source target sign")


def node_index(path, node):
    return PATHS.index(path) * len(NODES) + NODES.index(node)


GATE = tuple(node_index(path, "g") for path in PATHS)
OUTPUT = tuple(node_index(path, "3") for path in PATHS)
TRIMMED = tuple(node_index(path, node) for node in CROSS_NODES for path in PATHS)
PADDED = tuple(node_index(path, node) for node in ("1", "2") for path in PATHS)


def cells(ladder=LADDER, cross=CROSS):
    """Every cell of the filter: the ladder of each path, then each node's cross-coupling."""
    table = []
    for path in PATHS:
        for name, size, gscale, source, target, sign in ladder:
            table.append(Cell(name + path, size, gscale, node_index(path, source), node_index(path, target), sign))
    for node in CROSS_NODES:
        for name, size, gscale, source, target, sign in cross:
            table.append(Cell(f"{name}{node}", size, gscale, node_index(source, node), node_index(target, node), sign))
    return tuple(table)


CELLS = cells()


# Parameters

class ParamsError(MeasureError):
    """A parameter file that the model cannot use."""


NUMBER = "number"
TEXT = "text"
TRIM_LIST = "trim list"
CURVE = "curve"
BRANCH = {"c_f": NUMBER, "r_ohm": NUMBER}

SCHEMA = {
    "corner": TEXT,
    "process": TEXT,
    "temp_c": NUMBER,
    "vdd_v": NUMBER,
    "cell": {name: NUMBER for name in (
        "vreg_v", "vq_drop_v", "g_s", "rho", "c_in_f", "c_out_f", "c_rev_f", "tau_s",
        "noise_a2_hz", "a3_per_v2", "b3_per_v2", "dg_dvreg_per_v", "drho_ddrop_per_v")},
    "matching": {name: NUMBER for name in ("draws", "sigma_g", "sigma_rho", "sigma_c_trim", "sigma_c_pad")},
    "shared": {name: NUMBER for name in (
        "draws", "sigma_vreg_v", "sigma_drop_v", "sigma_g_shared", "sigma_rho_shared")},
    "trim": {"c_f": TRIM_LIST, "r_ohm": TRIM_LIST},
    "pads": {"node1": BRANCH, "node2": BRANCH},
    "input": {name: NUMBER for name in ("c_couple_f", "r_bias_ohm", "c_wire_f", "r_source_ohm")},
    "output": {"c_adc_f": NUMBER, "c_wire_f": NUMBER},
    "pole": {"c_wire_i_f": NUMBER, "c_wire_q_f": NUMBER},
    "transistor": {
        "code": NUMBER, "irr_db": NUMBER, "irr_edge_db": NUMBER, "f0_mhz": NUMBER, "ripple_db": NUMBER,
        "frequency_hz": CURVE, "power_pos": CURVE, "power_neg": CURVE,
    },
}

POSITIVE = (
    ("cell", "g_s"), ("input", "c_couple_f"), ("input", "r_bias_ohm"),
)
NOT_NEGATIVE = (
    ("cell", "c_in_f"), ("cell", "c_out_f"), ("cell", "noise_a2_hz"),
    ("matching", "sigma_g"), ("matching", "sigma_rho"), ("matching", "sigma_c_trim"), ("matching", "sigma_c_pad"),
    ("shared", "sigma_g_shared"), ("shared", "sigma_rho_shared"),
    ("pads", "node1", "c_f"), ("pads", "node1", "r_ohm"), ("pads", "node2", "c_f"), ("pads", "node2", "r_ohm"),
    ("input", "c_wire_f"), ("input", "r_source_ohm"), ("output", "c_adc_f"), ("output", "c_wire_f"),
)


def _finite(value, what):
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return float(value)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check_value(value, kind, where):
    if kind == TEXT:
        if not isinstance(value, str):
            raise ParamsError(f"{where} must be text")
        return
    if kind == NUMBER:
        values = [value]
    else:
        if not isinstance(value, list):
            raise ParamsError(f"{where} must be a list")
        if kind == TRIM_LIST and len(value) != CODES:
            raise ParamsError(f"{where} has {len(value)} values, not {CODES}")
        if kind == CURVE and len(value) < measure.MIN_AC_POINTS:
            raise ParamsError(f"{where} has {len(value)} values, fewer than {measure.MIN_AC_POINTS}")
        values = value
    for number in values:
        if not _is_number(number):
            raise ParamsError(f"{where} must be {'a number' if kind == NUMBER else 'a list of numbers'}")
        if not math.isfinite(number):
            raise ParamsError(f"{where} is not finite")


def _check_section(data, schema, where):
    if not isinstance(data, dict):
        raise ParamsError(f"{where or 'parameters'} must be an object")
    for key, kind in schema.items():
        name = f"{where}.{key}" if where else key
        if key not in data:
            raise ParamsError(f"{name} is missing")
        if isinstance(kind, dict):
            _check_section(data[key], kind, name)
        else:
            _check_value(data[key], kind, name)


def _lookup(params, keys):
    for key in keys:
        params = params[key]
    return params


def check_params(params):
    """Raise ParamsError unless params holds every figure the model needs, finite and in range."""
    _check_section(params, SCHEMA, "")

    for keys in POSITIVE:
        if not _lookup(params, keys) > 0:
            raise ParamsError(f"{'.'.join(keys)} must be positive")
    for keys in NOT_NEGATIVE:
        if _lookup(params, keys) < 0:
            raise ParamsError(f"{'.'.join(keys)} must not be negative")
    if min(params["trim"]["c_f"]) <= 0 or min(params["trim"]["r_ohm"]) < 0:
        raise ParamsError("trim.c_f must be positive and trim.r_ohm not negative")
    if params["temp_c"] <= -KELVIN:
        raise ParamsError("temp_c is below absolute zero")

    transistor = params["transistor"]
    if not float(transistor["code"]).is_integer() or not 0 <= transistor["code"] < CODES:
        raise ParamsError("transistor.code must be a whole number from 0 to 15")
    transistor["code"] = int(transistor["code"])
    lengths = {len(transistor[key]) for key in ("frequency_hz", "power_pos", "power_neg")}
    if len(lengths) != 1:
        raise ParamsError("transistor.frequency_hz, power_pos and power_neg differ in length")
    return params


def load_params(path):
    """params.json of one corner, checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParamsError(f"missing file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path.name} is not JSON: {error}") from None
    try:
        return check_params(params)
    except ParamsError as error:
        raise ParamsError(f"{path.name}: {error}") from None


def ideal_params(g_s=100e-6, bandwidth=10e6):
    """An ideal ladder: no parasitics, no delay, rho 0, and a trim array whose code 8 is C = 2 g_s / (2 pi bandwidth).

    The gate sees no load, so it follows the source whatever its resistance.
    The terminations of LADDER are short by their gscale, so an exact
    Butterworth response also needs the table of ideal_cells(). The transistor
    section holds the closed-form response of the same Butterworth filter.
    """
    capacitance = 2 * g_s / (2 * math.pi * bandwidth)
    nominal = capacitance / (0.8 + UNTRIMMED_CODE / 37.5)
    centre = 2 * bandwidth
    frequency = SEARCH_SWEEP
    return {
        "corner": "ideal", "process": "ideal", "temp_c": 27.0, "vdd_v": 1.8,
        "cell": {
            "vreg_v": 1.0, "vq_drop_v": 0.1, "g_s": g_s, "rho": 0.0,
            "c_in_f": 0.0, "c_out_f": 0.0, "c_rev_f": 0.0, "tau_s": 0.0,
            "noise_a2_hz": 0.0, "a3_per_v2": 0.0, "b3_per_v2": 0.0,
            "dg_dvreg_per_v": 0.0, "drho_ddrop_per_v": 0.0,
        },
        "matching": {"draws": 0, "sigma_g": 0.0, "sigma_rho": 0.0, "sigma_c_trim": 0.0, "sigma_c_pad": 0.0},
        "shared": {"draws": 0, "sigma_vreg_v": 0.0, "sigma_drop_v": 0.0,
                   "sigma_g_shared": 0.0, "sigma_rho_shared": 0.0},
        "trim": {"c_f": [nominal * (0.8 + code / 37.5) for code in range(CODES)], "r_ohm": [0.0] * CODES},
        "pads": {"node1": {"c_f": 0.0, "r_ohm": 0.0}, "node2": {"c_f": 0.0, "r_ohm": 0.0}},
        "input": {"c_couple_f": 1e-12, "r_bias_ohm": 1e18, "c_wire_f": 0.0, "r_source_ohm": 1000.0},
        "output": {"c_adc_f": 0.0, "c_wire_f": 0.0},
        "pole": {"c_wire_i_f": 0.0, "c_wire_q_f": 0.0},
        "transistor": {
            "code": UNTRIMMED_CODE,
            "irr_db": 10 * math.log10(1 + 4**6),
            "irr_edge_db": 10 * math.log10((1 + 3**6) / 2),
            "f0_mhz": centre / 1e6,
            "ripple_db": 10 * math.log10(1 + 0.8**6),
            "frequency_hz": frequency.tolist(),
            "power_pos": (1 / (1 + ((frequency - centre) / bandwidth) ** 6)).tolist(),
            "power_neg": (1 / (1 + ((frequency + centre) / bandwidth) ** 6)).tolist(),
        },
    }


def ideal_cells():
    """The cell table with the terminations at full size."""
    return cells(ladder=tuple(row[:2] + (1.0,) + row[3:] for row in LADDER))


# Mismatch

Draw = namedtuple("Draw", "g rho trim pad g_shared rho_shared")


def no_errors(table=CELLS):
    return Draw(np.zeros(len(table)), np.zeros(len(table)), np.zeros(len(TRIMMED)), np.zeros(len(PADDED)), 0.0, 0.0)


def draw_errors(params, rng, table=CELLS):
    """One mismatch draw: every cell's G and rho, every trim array and pad, and the errors all cells share."""
    matching = params["matching"]
    shared = params["shared"]
    root_size = np.sqrt([cell.size for cell in table])
    return Draw(
        g=rng.normal(0.0, matching["sigma_g"] / root_size),
        rho=rng.normal(0.0, matching["sigma_rho"] / root_size),
        trim=rng.normal(0.0, matching["sigma_c_trim"], len(TRIMMED)),
        pad=rng.normal(0.0, matching["sigma_c_pad"], len(PADDED)),
        g_shared=float(rng.normal(0.0, shared["sigma_g_shared"])),
        rho_shared=float(rng.normal(0.0, shared["sigma_rho_shared"])),
    )


# Network

def _series(omega, capacitance, resistance):
    """Admittance of C in series with R."""
    jwc = 1j * omega * capacitance
    return jwc / (1 + jwc * resistance)


class Network:
    """The eight-node admittance matrix of one set of devices, at any code and frequency."""

    def __init__(self, params, draw=None, table=CELLS):
        cell = params["cell"]
        draw = no_errors(table) if draw is None else draw
        self.params = params
        self.table = table

        size = np.array([c.size for c in table], dtype=float)
        gscale = np.array([c.gscale for c in table])
        self.source = np.array([c.source for c in table])
        self.target = np.array([c.target for c in table])
        self.sign = np.array([c.sign for c in table], dtype=float)
        self.size = size

        unit = cell["g_s"] * (1 + draw.g_shared)
        self.gm = size * gscale * unit * (1 + np.asarray(draw.g))
        self.unit_g = size * unit
        self.gout = self.unit_g * (cell["rho"] + np.asarray(draw.rho) + draw.rho_shared)
        self.tau = cell["tau_s"]

        # frequency-independent parts: conductance, capacitance, transconductance
        nodes = len(PATHS) * len(NODES)
        self.conductance = np.zeros((nodes, nodes))
        self.capacitance = np.zeros((nodes, nodes))
        self.transfer = np.zeros((nodes, nodes))
        for k in range(len(table)):
            a, b, s = self.source[k], self.target[k], self.sign[k]
            self.transfer[b, a] -= s * self.gm[k]
            self.conductance[b, b] += self.gout[k]
            self.capacitance[a, a] += size[k] * cell["c_in_f"]
            self.capacitance[b, b] += size[k] * cell["c_out_f"]
            self.capacitance[a, b] -= s * size[k] * cell["c_rev_f"]

        inputs = params["input"]
        output = params["output"]
        for g in GATE:
            self.conductance[g, g] += 1 / inputs["r_bias_ohm"]
            self.capacitance[g, g] += inputs["c_wire_f"]
        for node in OUTPUT:
            self.capacitance[node, node] += output["c_adc_f"] + output["c_wire_f"]

        # the drawn pole pair's own wiring on each path's node, from its extraction
        wiring = {"I": params["pole"]["c_wire_i_f"], "Q": params["pole"]["c_wire_q_f"]}
        for path in PATHS:
            for node in CROSS_NODES:
                index = node_index(path, node)
                self.capacitance[index, index] += wiring[path]

        pads = [params["pads"][f"node{node}"] for node in ("1", "2") for _ in PATHS]
        self.pad_c = np.array([pad["c_f"] for pad in pads]) * (1 + np.asarray(draw.pad))
        self.pad_r = np.array([pad["r_ohm"] for pad in pads])
        self.trim_error = np.asarray(draw.trim)

    def trim(self, code):
        if isinstance(code, bool) or not float(code).is_integer() or not 0 <= code < CODES:
            raise MeasureError(f"trim code {code} is not a whole number from 0 to 15")
        trim = self.params["trim"]
        code = int(code)
        return trim["c_f"][code] * (1 + self.trim_error), np.full(len(TRIMMED), trim["r_ohm"][code])

    def coupling(self, omega):
        inputs = self.params["input"]
        return _series(omega, inputs["c_couple_f"], inputs["r_source_ohm"])

    def matrix(self, code, frequency):
        """Y at every frequency, shape (frequencies, 8, 8)."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        w = omega[:, None, None]
        y = self.conductance + 1j * w * self.capacitance + np.exp(-1j * w * self.tau) * self.transfer

        trim_c, trim_r = self.trim(code)
        y[:, TRIMMED, TRIMMED] += _series(omega[:, None], trim_c, trim_r)
        y[:, PADDED, PADDED] += _series(omega[:, None], self.pad_c, self.pad_r)
        y[:, GATE, GATE] += self.coupling(omega)[:, None]
        return y

    def solve(self, code, frequency):
        """Node voltages for vs_I = 1 and for vs_Q = 1, shape (frequencies, 8, 2)."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        current = np.zeros((omega.size, len(PATHS) * len(NODES), len(PATHS)), dtype=complex)
        coupling = self.coupling(omega)
        for column, g in enumerate(GATE):
            current[:, g, column] = coupling
        return np.linalg.solve(self.matrix(code, frequency), current)

    def response(self, code, frequency):
        voltage = self.solve(code, frequency)
        from_i = voltage[:, OUTPUT, 0]
        from_q = voltage[:, OUTPUT, 1]
        positive = from_i - 1j * from_q
        negative = from_i + 1j * from_q
        return Response(positive[:, 0], positive[:, 1], negative[:, 0], negative[:, 1])


class Response(namedtuple("Response", "yi_pos yq_pos yi_neg yq_neg")):
    """I and Q output phasors for the +f and the -f stimulus."""

    def powers(self):
        return (measure.output_power(self.yi_pos, self.yq_pos), measure.output_power(self.yi_neg, self.yq_neg))


def response(params, code, frequency, draw=None, table=CELLS):
    """Output phasors of the filter at one trim code."""
    return Network(params, draw, table).response(code, frequency)


# Figures

def _centre(frequency, response):
    return measure.centre_frequency(*measure.complex_axis(frequency, *response.powers()))


def _figures(frequency, response):
    positive, negative = response.powers()
    edge, _ = measure.worst_image_rejection_db(frequency, positive, negative, *measure.IMAGE_BAND)
    return {
        "irr_db": measure.image_rejection_db(frequency, positive, negative, measure.TARGET_CENTRE),
        "irr_edge_db": edge,
        "f0_mhz": _centre(frequency, response) / 1e6,
        "ripple_db": measure.ripple_db(frequency, positive),
    }


def predicted_code(centre):
    """Code that the capacitor law gives from code 8's centre frequency."""
    code = math.floor((1.013333 * centre / measure.TARGET_CENTRE - 0.8) * 37.5 + 0.5)
    return min(max(code, 0), CODES - 1)


def _search(network):
    centres = {UNTRIMMED_CODE: _centre(SEARCH_SWEEP, network.response(UNTRIMMED_CODE, SEARCH_SWEEP))}
    guess = predicted_code(centres[UNTRIMMED_CODE])
    for code in (guess - 1, guess, guess + 1):
        if 0 <= code < CODES and code not in centres:
            centres[code] = _centre(SEARCH_SWEEP, network.response(code, SEARCH_SWEEP))
    return measure.nearest_code(centres), centres


def nearest_code(params, draw=None, table=CELLS):
    """The trim code that the benches' search settles on, and the centre frequency of every code tried."""
    return _search(Network(params, draw, table))


def nominal_figures(params, code, draw=None, table=CELLS):
    """irr_db, irr_edge_db, f0_mhz and ripple_db at one code."""
    network = Network(params, draw, table)
    return _figures(FIGURE_SWEEP, network.response(code, FIGURE_SWEEP))


def f0_at_code(params, code, draw=None, table=CELLS):
    """Centre frequency in Hz with the trim held at one code."""
    network = Network(params, draw, table)
    return _centre(FIGURE_SWEEP, network.response(code, FIGURE_SWEEP))


# Monte Carlo

MONTE_CARLO_FIGURES = ("code", "irr_edge_db", "irr_db", "f0_mhz", "ripple_db")


def monte_carlo(params, count=200, seed=1, table=CELLS):
    """Figures of count mismatch draws, each at its own nearest code."""
    rng = np.random.default_rng(seed)
    results = {name: [] for name in MONTE_CARLO_FIGURES}
    for _ in range(count):
        network = Network(params, draw_errors(params, rng, table), table)
        code, _ = _search(network)
        figures = _figures(FIGURE_SWEEP, network.response(code, FIGURE_SWEEP))
        results["code"].append(code)
        for name in MONTE_CARLO_FIGURES[1:]:
            results[name].append(figures[name])
    return {name: np.array(values) for name, values in results.items()}


def summary(results):
    """The spread of a Monte Carlo run, with the draw behind the worst ripple."""
    edge = results["irr_edge_db"]
    if edge.size < 2:
        raise MeasureError("a Monte Carlo summary needs at least 2 draws")
    worst_ripple = int(np.argmax(results["ripple_db"]))
    return {
        "draws": int(edge.size),
        "irr_p1_db": float(np.percentile(edge, 1)),
        "edge_median_db": float(np.median(edge)),
        "edge_sigma_db": float(np.std(edge, ddof=1)),
        "irr_min_db": float(np.min(results["irr_db"])),
        "ripple_p99_db": float(np.percentile(results["ripple_db"], 99)),
        "ripple_worst_db": float(results["ripple_db"][worst_ripple]),
        "ripple_worst_draw": worst_ripple,
        "ripple_worst_code": int(results["code"][worst_ripple]),
        "f0_min_mhz": float(np.min(results["f0_mhz"])),
        "f0_max_mhz": float(np.max(results["f0_mhz"])),
        "code_min": int(np.min(results["code"])),
        "code_max": int(np.max(results["code"])),
    }


# Noise

def noise_density(params, code, frequency, draw=None, table=CELLS):
    """One-sided noise density (V^2/Hz) at the I output, by source group."""
    network = Network(params, draw, table)
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    four_kt = 4 * BOLTZMANN * (params["temp_c"] + KELVIN)

    # transimpedance of every node to the I output, from the transposed matrix
    y = network.matrix(code, frequency)
    unit = np.zeros((frequency.size, y.shape[1]), dtype=complex)
    unit[:, OUTPUT[0]] = 1
    gain = np.abs(np.linalg.solve(np.swapaxes(y, 1, 2), unit[..., None])[..., 0]) ** 2

    cell_current = network.size * params["cell"]["noise_a2_hz"]
    inputs = params["input"]
    trim_c, trim_r = network.trim(code)
    trim_y = np.abs(_series(omega[:, None], trim_c, trim_r)) ** 2
    pad_y = np.abs(_series(omega[:, None], network.pad_c, network.pad_r)) ** 2
    coupling = np.abs(network.coupling(omega)) ** 2
    return {
        "cells": gain[:, network.target] @ cell_current,
        "source": four_kt * inputs["r_source_ohm"] * coupling * gain[:, GATE].sum(axis=1),
        "bias": four_kt / inputs["r_bias_ohm"] * gain[:, GATE].sum(axis=1),
        "trim": four_kt * (trim_r * trim_y * gain[:, TRIMMED]).sum(axis=1),
        "pads": four_kt * (network.pad_r * pad_y * gain[:, PADDED]).sum(axis=1),
    }


def noise_parts_uv(params, code, draw=None, table=CELLS):
    """Noise of each source group at the I output, integrated over 10 to 30 MHz, uV rms."""
    density = noise_density(params, code, NOISE_SWEEP, draw, table)
    parts = {}
    for name, values in density.items():
        area = np.trapezoid(values, NOISE_SWEEP)
        parts[name] = _finite(math.sqrt(area) * 1e6, f"{name} noise")
    return parts


def noise_uv(params, code, draw=None, table=CELLS):
    """Differential noise at the I output over 10 to 30 MHz, uV rms."""
    parts = noise_parts_uv(params, code, draw, table)
    return math.sqrt(sum(value**2 for value in parts.values()))


# IM3

def _cubic(x1, x2):
    """Phasor at 2 f1 - f2 of the cube of a real signal with phasors x1 at f1 and x2 at f2."""
    return 0.75 * x1 * x1 * np.conj(x2)


def _spectrum_lines(y_i, y_q):
    """Lines of Y = y_I + j y_Q at +f and at -f, from the real-signal phasors at f."""
    return (y_i + 1j * y_q) / 2, (np.conj(y_i) + 1j * np.conj(y_q)) / 2


def im3_dbc(params, code, amplitude=IM3_AMPLITUDE, draw=None, table=CELLS):
    """Two-tone IM3 of the complex output in dBc, to first order in the cells' cubic terms."""
    network = Network(params, draw, table)
    cell = params["cell"]
    low, high = measure.IM3_TONES

    # tones, with the +f stimulus of the given peak amplitude on I and Q
    tones = amplitude * (network.solve(code, [low, high]) @ np.array([1, -1j]))
    v1, v2 = tones

    def products(first, second):
        current = np.zeros(first.size, dtype=complex)
        drive = network.sign * network.gm * cell["a3_per_v2"] * _cubic(first[network.source], second[network.source])
        drawn = network.unit_g * cell["b3_per_v2"] * _cubic(first[network.target], second[network.target])
        np.add.at(current, network.target, drive - drawn)
        return current

    frequencies = [2 * low - high, 2 * high - low]
    injected = np.stack([products(v1, v2), products(v2, v1)])
    y = network.matrix(code, frequencies)
    distortion = np.linalg.solve(y, injected[..., None])[..., 0]

    tone_lines = [_spectrum_lines(v[OUTPUT[0]], v[OUTPUT[1]])[0] for v in (v1, v2)]
    product_lines = [line for v in distortion for line in _spectrum_lines(v[OUTPUT[0]], v[OUTPUT[1]])]
    tone = min(abs(line) for line in tone_lines)
    product = max(abs(line) for line in product_lines)
    if tone == 0:
        raise MeasureError("an IM3 tone is missing from the output")
    if product == 0:
        raise MeasureError("the cells have no cubic term, so there is no IM3 product")
    return _finite(20 * math.log10(product / tone), "IM3")
