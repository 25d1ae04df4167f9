import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from aureate import measure, model
from aureate.measure import MeasureError

ROOT = Path(__file__).parent.parent
CIRCUITS = ROOT / "circuits"
MHZ = 1e6
BOLTZMANN = 1.380649e-23


def example_params():
    """The rough tt values of the model's interface, with the ideal ladder's transistor section."""
    params = model.ideal_params()
    params.update(corner="tt", process="tt")
    params["cell"].update(
        g_s=1.0e-4, rho=0.002, c_in_f=40e-15, c_out_f=85e-15, c_rev_f=5e-15, tau_s=0.15e-9,
        noise_a2_hz=6e-24, a3_per_v2=-0.5, b3_per_v2=0.3, dg_dvreg_per_v=4.0, drho_ddrop_per_v=0.3)
    params["matching"].update(draws=100, sigma_g=0.004, sigma_rho=0.0036, sigma_c_trim=0.0005, sigma_c_pad=0.0007)
    # the two voltage sigmas are the shared ones over the slopes above
    params["shared"].update(draws=30, sigma_vreg_v=0.0065, sigma_drop_v=0.0013,
                            sigma_g_shared=0.026, sigma_rho_shared=0.0004)
    params["trim"] = {"c_f": [0.43e-12 + 0.0849e-12 * code for code in range(16)], "r_ohm": [80.0] * 16}
    params["pads"] = {"node1": {"c_f": 0.74e-12, "r_ohm": 100.0}, "node2": {"c_f": 1.18e-12, "r_ohm": 60.0}}
    params["input"] = {"c_couple_f": 1.0e-12, "r_bias_ohm": 300e3, "c_wire_f": 7.5e-15, "r_source_ohm": 1000.0}
    params["output"] = {"c_adc_f": 1e-12, "c_wire_f": 15e-15}
    return model.check_params(params)


EXAMPLE = example_params()
IDEAL = model.check_params(model.ideal_params())
IDEAL_CELLS = model.ideal_cells()


def errors(table, g=None, shared=0.0):
    draw = model.no_errors(table)
    if g is not None:
        draw = draw._replace(g=np.asarray(g, dtype=float))
    return draw._replace(g_shared=shared)


def q_cells(table):
    first_q = model.node_index("Q", "g")
    return np.array([cell.target >= first_q for cell in table])


def lines_at(response):
    """Output lines of Y = y_I + j y_Q at +f, for the +f stimulus (wanted) and the -f one (mirror)."""
    wanted = (response.yi_pos + 1j * response.yq_pos) / 2
    mirror = (response.yi_neg + 1j * response.yq_neg) / 2
    return wanted, mirror


# Ideal ladder

def test_ideal_ladder_is_a_butterworth_filter():
    figures = model.nominal_figures(IDEAL, 8, table=IDEAL_CELLS)
    assert figures["irr_db"] == pytest.approx(10 * math.log10(1 + 4**6), abs=0.05)
    assert figures["irr_edge_db"] == pytest.approx(10 * math.log10(365), abs=0.05)
    assert figures["f0_mhz"] == pytest.approx(20.0, abs=1e-3)
    assert model.f0_at_code(IDEAL, 8, table=IDEAL_CELLS) == pytest.approx(20 * MHZ, abs=1e3)
    assert figures["ripple_db"] == pytest.approx(10 * math.log10(1 + 0.8**6), abs=1e-3)
    assert model.nearest_code(IDEAL, table=IDEAL_CELLS)[0] == 8


def test_ideal_response_follows_the_closed_form():
    f = np.linspace(1, 59, 30) * MHZ
    wanted, mirror = lines_at(model.response(IDEAL, 8, f, table=IDEAL_CELLS))
    s = 1j * (f - 20 * MHZ) / (10 * MHZ)
    # source 1.5 g into a termination of g: half of it, so 0.75 at the centre
    expected = 0.75 / (s**3 + 2 * s**2 + 2 * s + 1)
    assert np.abs(wanted) == pytest.approx(np.abs(expected), rel=1e-9)
    assert np.max(np.abs(mirror)) < 1e-12


# Imbalance between the paths

def test_q_input_cell_high_leaks_as_a_gain_imbalance():
    # a Q input cell 1 + e times too strong scales vs_Q alone, so the -f stimulus
    # reaches +f with e/2 against 1 + e/2 for the +f stimulus, whatever the filter
    for epsilon in (0.01, 0.005):
        g = np.array([epsilon if cell.name == "inQ" else 0.0 for cell in IDEAL_CELLS])
        draw = errors(IDEAL_CELLS, g)
        f = np.linspace(5, 35, 13) * MHZ
        wanted, mirror = lines_at(model.response(IDEAL, 8, f, draw, IDEAL_CELLS))
        assert np.abs(mirror / wanted) == pytest.approx(np.full(f.size, (epsilon / 2) / (1 + epsilon / 2)), rel=1e-9)

        # at 20 MHz the Butterworth image is 1/4097 of the wanted power
        image = 1 / (1 + 4**6)
        half = epsilon / 2
        expected = 10 * math.log10(((1 + half) ** 2 + image * half**2) / (half**2 + image * (1 + half) ** 2))
        figures = model.nominal_figures(IDEAL, 8, draw, IDEAL_CELLS)
        assert figures["irr_db"] == pytest.approx(expected, abs=1e-6)


def test_every_q_cell_high_leaks_with_the_square_of_the_error():
    leakage = {}
    for epsilon in (0.01, 0.005):
        draw = errors(IDEAL_CELLS, epsilon * q_cells(IDEAL_CELLS))
        wanted, mirror = lines_at(model.response(IDEAL, 8, [20 * MHZ], draw, IDEAL_CELLS))
        leakage[epsilon] = abs(mirror[0] / wanted[0]) ** 2
    assert leakage[0.01] / leakage[0.005] == pytest.approx(4.0, rel=0.02)
    assert 1e-6 < leakage[0.01] < 1e-3


# Trim code

@pytest.mark.parametrize("params, table", [(IDEAL, IDEAL_CELLS), (EXAMPLE, model.CELLS)], ids=["ideal", "example"])
@pytest.mark.parametrize("shared, step", [(0.053, 2), (-0.053, -2)])
def test_shared_g_error_moves_the_code_by_the_capacitor_law(params, table, shared, step):
    nominal_code, _ = model.nearest_code(params, table=table)
    draw = errors(table, shared=shared)
    ratio = model.f0_at_code(params, 8, draw, table) / model.f0_at_code(params, 8, table=table)
    assert ratio == pytest.approx(1 + shared, abs=0.003)
    assert model.nearest_code(params, draw, table)[0] == nominal_code + step


def test_predicted_code_follows_the_benches():
    assert model.predicted_code(20 * MHZ) == 8
    assert model.predicted_code(20 * MHZ * 1.0533) == 10
    assert model.predicted_code(10 * MHZ) == 0
    assert model.predicted_code(40 * MHZ) == 15


# I and Q exchanged

def cross_table(cross):
    return model.cells(cross=cross)


def test_exchanged_cross_coupling_flips_the_image_rejection():
    # exchanging the signs relabels the Q path as -Q, which turns +f into -f exactly
    draw = model.draw_errors(EXAMPLE, np.random.default_rng(7))
    flipped = cross_table((("iq", 4, 1.0, "I", "Q", -1), ("qi", 4, 1.0, "Q", "I", +1)))
    f = np.linspace(0, 60, 241) * MHZ
    straight = model.response(EXAMPLE, 10, f, draw).powers()
    turned = model.response(EXAMPLE, 10, f, draw, flipped).powers()
    irr = measure.image_rejection_db(f, *straight)
    assert irr > 30
    assert measure.image_rejection_db(f, *turned) == pytest.approx(-irr, abs=1e-9)


def test_pole_pairs_on_the_wrong_paths_move_the_passband_to_minus_20_mhz():
    # the fault of tests/faults/iq_swap.patch: each pole pair's I ports on the Q nodes
    swapped = cross_table((("iq", 4, 1.0, "Q", "I", +1), ("qi", 4, 1.0, "I", "Q", -1)))
    straight = model.nominal_figures(EXAMPLE, 10)
    turned = model.nominal_figures(EXAMPLE, 10, table=swapped)
    assert turned["irr_db"] == pytest.approx(-straight["irr_db"], abs=1e-9)
    assert turned["f0_mhz"] == pytest.approx(-straight["f0_mhz"], abs=0.01)


# Stamps

@pytest.mark.parametrize("sign", [+1, -1])
def test_one_cell_stamps_its_y_parameters(sign):
    cell = EXAMPLE["cell"]
    gate, node = model.node_index("I", "g"), model.node_index("I", "1")
    lone = (model.Cell("x", 2, 0.9, gate, node, sign),)
    draw = model.Draw(g=np.array([0.01]), rho=np.array([0.001]), trim=np.zeros(6), pad=np.zeros(4),
                      g_shared=0.02, rho_shared=0.0005)
    f = 20 * MHZ
    w = 2 * math.pi * f
    stamp = model.Network(EXAMPLE, draw, lone).matrix(8, [f])[0] - model.Network(EXAMPLE, table=()).matrix(8, [f])[0]

    unit = cell["g_s"] * 1.02
    expected = np.zeros_like(stamp)
    expected[node, gate] = -sign * 2 * 0.9 * unit * 1.01 * np.exp(-1j * w * cell["tau_s"])
    expected[gate, node] = -sign * 1j * w * 2 * cell["c_rev_f"]
    expected[gate, gate] = 1j * w * 2 * cell["c_in_f"]
    expected[node, node] = 2 * unit * (cell["rho"] + 0.0015) + 1j * w * 2 * cell["c_out_f"]
    assert np.max(np.abs(stamp - expected)) < 1e-12 * np.max(np.abs(expected))


def test_trim_and_pad_errors_scale_their_capacitors():
    params = copy.deepcopy(EXAMPLE)
    draw = model.no_errors()._replace(trim=np.full(6, 0.01), pad=np.full(4, -0.02))
    scaled = copy.deepcopy(EXAMPLE)
    scaled["trim"]["c_f"] = [c * 1.01 for c in scaled["trim"]["c_f"]]
    for pad in scaled["pads"].values():
        pad["c_f"] *= 0.98
    f = np.array([10, 20, 30]) * MHZ
    assert np.allclose(model.Network(params, draw).matrix(5, f), model.Network(scaled).matrix(5, f), rtol=1e-12, atol=0)


# Parameter file

def write_params(path, params):
    path.write_text(json.dumps(params))
    return path


def test_example_file_loads(tmp_path):
    params = copy.deepcopy(EXAMPLE)
    params["transistor"]["code"] = 8.0
    params = model.load_params(write_params(tmp_path / "params.json", params))
    assert params["trim"]["c_f"][8] == pytest.approx(1.1092e-12, rel=1e-9, abs=0)
    assert params["transistor"]["code"] == 8 and isinstance(params["transistor"]["code"], int)


@pytest.mark.parametrize("code", [-1, 16, 7.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(MeasureError, match="not a whole number"):
        model.nominal_figures(EXAMPLE, code)


def incomplete(params):
    del params["cell"]["g_s"]


def not_finite(params):
    params["cell"]["tau_s"] = math.nan


def infinite(params):
    params["input"]["r_bias_ohm"] = math.inf


def short_trim(params):
    params["trim"]["c_f"] = params["trim"]["c_f"][:15]


def text_for_number(params):
    params["pads"]["node2"]["r_ohm"] = "60"


def boolean_for_number(params):
    params["matching"]["sigma_g"] = True


def missing_section(params):
    del params["output"]


def uneven_transistor_curves(params):
    params["transistor"]["power_neg"] = params["transistor"]["power_neg"][:-1]


def negative_capacitance(params):
    params["cell"]["c_out_f"] = -85e-15


BAD_PARAMS = {
    "incomplete": (incomplete, "cell.g_s is missing"),
    "nan": (not_finite, "cell.tau_s is not finite"),
    "infinity": (infinite, "input.r_bias_ohm is not finite"),
    "trim of 15": (short_trim, "trim.c_f has 15 values"),
    "text": (text_for_number, "pads.node2.r_ohm must be a number"),
    "boolean": (boolean_for_number, "matching.sigma_g must be a number"),
    "no section": (missing_section, "output is missing"),
    "uneven curves": (uneven_transistor_curves, "differ in length"),
    "negative": (negative_capacitance, "cell.c_out_f must not be negative"),
}


@pytest.mark.parametrize("case", BAD_PARAMS)
def test_bad_params_fail(tmp_path, case):
    change, message = BAD_PARAMS[case]
    params = copy.deepcopy(EXAMPLE)
    change(params)
    with pytest.raises(model.ParamsError, match=re.escape(message)) as failure:
        model.load_params(write_params(tmp_path / "params.json", params))
    assert isinstance(failure.value, MeasureError)
    assert "\n" not in str(failure.value)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        model.load_params(tmp_path / "params.json")


@pytest.mark.parametrize("text", ["", "{\"cell\": ", "corner = tt\n", "[1, 2]"])
def test_garbled_params_file_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.load_params(path)


# Cell table against the netlist

def subckt_lines(path, name):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    return lines[start].split(), [line.split() for line in lines[start + 1:end] if line.strip() and line[0] != "*"]


def instance_parameters(tokens, defaults):
    values = dict(defaults)
    values.update(token.split("=") for token in tokens if "=" in token)
    return {name: float(value) for name, value in values.items()}


LADDER_NET = re.compile(r"(g|n1|n2|out_)([iq])([pn])")
LADDER_NODE = {"g": "g", "n1": "1", "n2": "2", "out_": "3"}


def ladder_net(net):
    match = LADDER_NET.fullmatch(net)
    assert match, f"{net} is not a ladder node pin"
    node, path, pin = match.groups()
    return model.node_index(path.upper(), LADDER_NODE[node]), +1 if pin == "p" else -1


def port(pins, net_of):
    (node, polarity), (other_node, other_polarity) = net_of(pins[0]), net_of(pins[1])
    assert node == other_node and polarity == -other_polarity, f"{pins} is not one differential port"
    return node, polarity


def netlist_cells():
    """Every nauta_gm of the ladder and its pole pairs as (size, gscale, input, output, sign), by name."""
    header, _ = subckt_lines(CIRCUITS / "nauta_gm.spice", "nauta_gm")
    defaults = [token.split("=") for token in header if "=" in token]
    pair_header, pair_body = subckt_lines(CIRCUITS / "pole_pair.spice", "pole_pair")
    _, ladder_body = subckt_lines(CIRCUITS / "ladder.spice", "ladder")

    def row(tokens, net_of):
        parameters = instance_parameters(tokens[9:], defaults)
        source, input_sign = port(tokens[1:3], net_of)
        target, output_sign = port(tokens[3:5], net_of)
        return parameters["size"], parameters["gscale"], source, target, input_sign * output_sign

    rows = {}
    for tokens in ladder_body:
        if tokens[8:9] == ["nauta_gm"]:
            rows[tokens[0][1:]] = row(tokens, ladder_net)
        elif "pole_pair" in tokens:
            ports = dict(zip(pair_header[2:], tokens[1:]))
            net_of = lambda net: ladder_net(ports[net])
            for cell in pair_body:
                if cell[8:9] == ["nauta_gm"]:
                    node = model.NODES[ladder_net(ports["ip"])[0] % len(model.NODES)]
                    rows[cell[0][1:] + node] = row(cell, net_of)
    return rows


def test_cell_table_matches_the_netlist():
    table = {cell.name: (cell.size, cell.gscale, cell.source, cell.target, cell.sign) for cell in model.CELLS}
    assert netlist_cells() == table


def test_unit_cells_on_every_node():
    for path in model.PATHS:
        for node, outputs, inputs in (("1", 11, 7), ("2", 6, 8), ("3", 8, 7)):
            index = model.node_index(path, node)
            assert sum(cell.size for cell in model.CELLS if cell.target == index) == outputs
            assert sum(cell.size for cell in model.CELLS if cell.source == index) == inputs


# Noise

def test_source_and_bias_noise_against_the_hand_formula():
    params = copy.deepcopy(IDEAL)
    params["input"]["r_bias_ohm"] = 300e3
    f = 20 * MHZ
    density = model.noise_density(params, 8, [f], table=IDEAL_CELLS)
    assert density["cells"][0] == 0 and density["trim"][0] == 0 and density["pads"][0] == 0

    # Both resistors seen through the divider that the signal sees, and both
    # paths' sources reach the I output: |H_II|^2 + |H_IQ|^2 = (|yi_pos|^2 + |yi_neg|^2) / 2.
    signal = model.response(params, 8, [f], table=IDEAL_CELLS)
    transfer = (abs(signal.yi_pos[0]) ** 2 + abs(signal.yi_neg[0]) ** 2) / 2
    series = params["input"]["r_source_ohm"] + 1 / (2j * math.pi * f * params["input"]["c_couple_f"])
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    expected = four_kt * (params["input"]["r_source_ohm"] + abs(series) ** 2 / params["input"]["r_bias_ohm"]) * transfer
    assert (density["source"][0] + density["bias"][0]) / expected == pytest.approx(1, abs=1e-9)


def test_cell_noise_scales_with_its_density():
    params = copy.deepcopy(EXAMPLE)
    before = model.noise_parts_uv(params, 10)
    params["cell"]["noise_a2_hz"] *= 2
    after = model.noise_parts_uv(params, 10)
    assert 20 * math.log10(after["cells"] / before["cells"]) == pytest.approx(10 * math.log10(2), abs=1e-9)
    for name in ("source", "bias", "trim", "pads"):
        assert after[name] == before[name]
    assert model.noise_uv(params, 10) == pytest.approx(math.sqrt(sum(value**2 for value in after.values())))


# IM3

def test_im3_rises_with_the_square_of_the_amplitude():
    # products grow as A^3 and tones as A, so dBc rises 2 dB per dB of tone level
    small = model.im3_dbc(EXAMPLE, 10, amplitude=0.05)
    large = model.im3_dbc(EXAMPLE, 10, amplitude=0.1)
    assert large - small == pytest.approx(40 * math.log10(2), abs=1e-9)


def test_im3_of_linear_cells_fails():
    params = copy.deepcopy(EXAMPLE)
    params["cell"]["a3_per_v2"] = 0.0
    params["cell"]["b3_per_v2"] = 0.0
    with pytest.raises(MeasureError, match="no IM3 product"):
        model.im3_dbc(params, 10)


def harmonic_balance_im3(params, code, amplitude, samples=128):
    """IM3 of the same network solved whole, with every cell's cubic in the time domain.

    Both tones and every product are odd harmonics of 2 MHz, so one period of
    0.5 us holds them all, and fixed-point steps converge while the cubic terms
    are small.
    """
    network = model.Network(params)
    a3, b3 = params["cell"]["a3_per_v2"], params["cell"]["b3_per_v2"]
    base = 2 * MHZ
    harmonics = np.arange(1, samples // 2, 2)
    y = network.matrix(code, harmonics * base)
    driven = np.zeros((harmonics.size, y.shape[1]), dtype=complex)
    for harmonic in (9, 11):
        driven[harmonics == harmonic] = amplitude * (network.solve(code, [harmonic * base]) @ np.array([1, -1j]))

    def waveform(phasors):
        coefficients = np.zeros((samples // 2 + 1, y.shape[1]), dtype=complex)
        coefficients[harmonics] = phasors * samples / 2
        return np.fft.irfft(coefficients, n=samples, axis=0)

    voltage = driven
    for _ in range(40):
        v = waveform(voltage)
        current = np.zeros_like(v)
        for k in range(len(network.table)):
            u, w = v[:, network.source[k]], v[:, network.target[k]]
            current[:, network.target[k]] += network.sign[k] * network.gm[k] * a3 * u**3 - network.unit_g[k] * b3 * w**3
        injected = np.fft.rfft(current, axis=0)[harmonics] * 2 / samples
        voltage = driven + np.linalg.solve(y, injected[..., None])[..., 0]

    v = waveform(voltage)
    spectrum = np.abs(np.fft.fft(v[:, model.OUTPUT[0]] + 1j * v[:, model.OUTPUT[1]]) / samples)
    return 20 * math.log10(max(spectrum[[7, 13, -7, -13]]) / min(spectrum[[9, 11]]))


def test_im3_agrees_with_harmonic_balance():
    # at 10 mV the fifth-order terms that harmonic balance keeps are below 0.005 dB
    expected = harmonic_balance_im3(EXAMPLE, 10, 0.01)
    assert model.im3_dbc(EXAMPLE, 10, amplitude=0.01) == pytest.approx(expected, abs=0.01)


# Monte Carlo

def test_draws_have_the_sizes_and_spreads_of_the_params():
    params = copy.deepcopy(EXAMPLE)
    params["matching"].update(sigma_g=0.0, sigma_rho=0.0, sigma_c_trim=0.0, sigma_c_pad=0.0)
    params["shared"].update(sigma_g_shared=0.0, sigma_rho_shared=0.0)
    draw = model.draw_errors(params, np.random.default_rng(3))
    assert (len(draw.g), len(draw.rho), len(draw.trim), len(draw.pad)) == (20, 20, 6, 4)
    assert not np.any(draw.g) and not np.any(draw.rho) and draw.g_shared == 0

    draws = [model.draw_errors(EXAMPLE, np.random.default_rng(seed)) for seed in range(400)]
    unit = np.array([draw.g[3] for draw in draws])
    cross = np.array([draw.g[14] for draw in draws])
    assert model.CELLS[3].size == 1 and model.CELLS[14].size == 4
    assert np.std(unit) == pytest.approx(0.004, rel=0.15)
    assert np.std(cross) == pytest.approx(0.002, rel=0.15)
    assert np.std([draw.rho[3] for draw in draws]) == pytest.approx(0.0036, rel=0.15)
    assert np.std([draw.trim[0] for draw in draws]) == pytest.approx(0.0005, rel=0.15)
    assert np.std([draw.g_shared for draw in draws]) == pytest.approx(0.026, rel=0.15)


def test_monte_carlo_without_spread_gives_the_nominal_filter():
    params = copy.deepcopy(EXAMPLE)
    params["matching"].update(sigma_g=0.0, sigma_rho=0.0, sigma_c_trim=0.0, sigma_c_pad=0.0)
    params["shared"].update(sigma_g_shared=0.0, sigma_rho_shared=0.0)
    results = model.monte_carlo(params, count=3, seed=1)
    code, _ = model.nearest_code(params)
    nominal = model.nominal_figures(params, code)
    assert list(results["code"]) == [code] * 3
    assert results["irr_edge_db"] == pytest.approx([nominal["irr_edge_db"]] * 3)
    assert results["ripple_db"] == pytest.approx([nominal["ripple_db"]] * 3)


def test_monte_carlo_repeats_with_its_seed():
    first = model.monte_carlo(EXAMPLE, count=10, seed=4)
    second = model.monte_carlo(EXAMPLE, count=10, seed=4)
    other = model.monte_carlo(EXAMPLE, count=10, seed=5)
    for name in model.MONTE_CARLO_FIGURES:
        assert np.array_equal(first[name], second[name])
    assert not np.array_equal(first["irr_edge_db"], other["irr_edge_db"])


def test_shared_errors_widen_the_band_edge_spread():
    spread = {}
    for sigma in (0.0265, 0.0):
        params = copy.deepcopy(EXAMPLE)
        params["shared"]["sigma_g_shared"] = sigma
        results = model.monte_carlo(params, count=100, seed=1)
        spread[sigma] = model.summary(results)["edge_sigma_db"]
    assert spread[0.0265] > 1.5 * spread[0.0]


def test_summary_reads_the_draws():
    results = {
        "code": np.array([8, 9, 7, 8]),
        "irr_edge_db": np.array([26.0, 25.0, 27.0, 26.5]),
        "irr_db": np.array([36.0, 35.0, 37.0, 36.5]),
        "f0_mhz": np.array([19.9, 20.1, 20.2, 19.8]),
        "ripple_db": np.array([1.1, 1.4, 1.2, 1.0]),
    }
    summary = model.summary(results)
    assert summary["irr_p1_db"] == pytest.approx(np.percentile(results["irr_edge_db"], 1))
    assert summary["edge_median_db"] == pytest.approx(26.25)
    assert (summary["ripple_worst_draw"], summary["ripple_worst_code"]) == (1, 9)
    assert (summary["code_min"], summary["code_max"]) == (7, 9)
