import os

import numpy as np
import pytest

from aureate import characterise
from aureate.characterise import SimulationError
from aureate.measure import MeasureError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
"""


def write_sweep(path, voltage, current):
    lines = [" v-sweep           current"]
    lines += [f" {v: .10e}  {i: .10e}" for v, i in zip(voltage, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Mismatch header

def test_mismatch_header_swaps_mos_res_and_cap_sections(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = characterise.mismatch_header(source, tmp_path / "mismatch.spice").read_text()
    assert text.count("mos_tt_mismatch") == 2
    assert "res_typ_mismatch" in text and "cap_wcs_mismatch" in text
    assert "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert ".option seed=1" in text


def test_mismatch_header_without_a_seed_fails(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER.replace(".option seed=1 ", ".option "))
    with pytest.raises(SimulationError, match="seed"):
        characterise.mismatch_header(source, tmp_path / "mismatch.spice")


def test_mismatch_header_without_capacitor_models_fails(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""))
    with pytest.raises(SimulationError, match="MOS, RES and CAP"):
        characterise.mismatch_header(source, tmp_path / "mismatch.spice")


# Cubic fit

def test_cubic_fit_recovers_known_coefficients_with_even_terms(tmp_path):
    voltage = np.linspace(-0.15, 0.15, 61)
    current = 2e-6 + 1e-4 * voltage + 3e-5 * voltage**2 - 4e-4 * voltage**3 + 1e-3 * voltage**4
    linear, third = characterise.cubic(write_sweep(tmp_path / "sweep.txt", voltage, current))
    assert linear == pytest.approx(1e-4, rel=1e-6)
    assert third == pytest.approx(-4e-4, rel=1e-6)
    assert third / linear == pytest.approx(-4.0, rel=1e-6)


def test_cubic_fit_of_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep current\n 0.1 oops\n")
    with pytest.raises(MeasureError):
        characterise.cubic(path)


def test_cubic_fit_of_a_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        characterise.cubic(tmp_path / "absent.txt")


# Ladder sizes

def test_ladder_sizes_come_from_the_netlist():
    sizes = characterise.ladder_sizes()
    assert set(sizes) == set(characterise.LADDER_SIZES)
    assert sizes["xp1i1"] == "cap_cmim w=15.74u l=15.74u"
    assert sizes["xrip"].startswith("rhigh ")


def test_ladder_without_a_pad_fails(tmp_path, monkeypatch):
    ladder = tmp_path / "ladder.spice"
    text = characterise.LADDER.read_text()
    ladder.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xp2i1 ")))
    monkeypatch.setattr(characterise, "LADDER", ladder)
    with pytest.raises(SimulationError, match="xp2i1"):
        characterise.ladder_sizes()


# Runs

def test_range_check_names_the_copy_outside():
    characterise.check_range("shared", "vreg", [1.0, 1.1], 0.8, 1.3)
    with pytest.raises(SimulationError, match="copy 2 has vreg 1.4"):
        characterise.check_range("shared", "vreg", [1.0, 1.4, 0.7], 0.8, 1.3)


def test_a_non_finite_parameter_fails():
    characterise.check_finite({"cell": {"g_s": 1e-4}, "trim": {"c_f": [1e-12, 2e-12]}}, "params")
    with pytest.raises(SimulationError, match="params.trim.c_f"):
        characterise.check_finite({"trim": {"c_f": [1e-12, float("nan")]}}, "params")


def test_a_missing_setting_fails():
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        characterise.setting({}, "SIGNOFF_HEADER")


def deck_folder(tmp_path, monkeypatch, body):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "probe.sp").write_text("* probe\nr1 a 0 %{resistance}\nv1 a 0 dc 1\n.control\nop\n" + body + "\n.endc\n.end\n")
    monkeypatch.setattr(characterise, "DECKS", decks)
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_deck_figures_are_read(tmp_path, monkeypatch):
    run = deck_folder(tmp_path, monkeypatch, "let current_ma = -i(v1)*1e3\nprint current_ma")
    figures = characterise.run_deck(run, "probe", "probe", dict(os.environ), ("current_ma",), resistance="2k")
    assert figures["current_ma"] == pytest.approx(0.5)


def test_deck_without_a_figure_fails(tmp_path, monkeypatch):
    run = deck_folder(tmp_path, monkeypatch, "let other = 1\nprint other")
    with pytest.raises(SimulationError, match="no figure current_ma"):
        characterise.run_deck(run, "probe", "probe", dict(os.environ), ("current_ma",), resistance="2k")


def test_deck_with_an_ngspice_error_fails(tmp_path, monkeypatch):
    run = deck_folder(tmp_path, monkeypatch, "let current_ma = -i(v1)*1e3\nprint current_ma")
    with pytest.raises(SimulationError):
        characterise.run_deck(run, "probe", "probe", dict(os.environ), ("current_ma",), resistance="{undefined_name}")


def test_deck_without_ngspice_on_the_path_fails(tmp_path, monkeypatch):
    run = deck_folder(tmp_path, monkeypatch, "print 1")
    with pytest.raises(SimulationError, match="cannot run ngspice"):
        characterise.run_deck(run, "probe", "probe", {"PATH": str(tmp_path)}, (), resistance="2k")


# Bench loads

def test_bench_loads_come_from_the_filter_bench():
    r_source, c_adc = characterise.bench_loads()
    assert r_source == pytest.approx(1000.0)
    assert c_adc == pytest.approx(1e-12)


def test_bench_without_its_adc_load_fails(tmp_path, monkeypatch):
    top = tmp_path / "filter_top.inc"
    text = characterise.FILTER_TOP.read_text()
    top.write_text("\n".join(line for line in text.splitlines() if not line.startswith("cadc1 ")))
    monkeypatch.setattr(characterise, "FILTER_TOP", top)
    with pytest.raises(SimulationError, match="cadc1"):
        characterise.bench_loads()


def test_spice_values_are_read_with_their_scale():
    assert characterise.spice_number("2p", "x") == pytest.approx(2e-12)
    assert characterise.spice_number("5.0k", "x") == pytest.approx(5000.0)
    assert characterise.spice_number("1meg", "x") == pytest.approx(1e6)
    with pytest.raises(SimulationError):
        characterise.spice_number("two", "x")
