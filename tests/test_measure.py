import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aureate import measure, post, wrdata
from aureate.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
MHZ = 1e6
US = 1e-6


# Synthetic records

def write_wrdata(path, scale_name, scale, vectors):
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def butterworth(f, centre=20 * MHZ, edge=10 * MHZ):
    """Third-order Butterworth low-pass shifted to centre, as a complex filter."""
    s = 1j * (np.asarray(f) - centre) / edge
    return 1 / (s**3 + 2 * s**2 + 2 * s + 1)


def analytic(f):
    return np.where(np.asarray(f) > 0, 1.0 + 0j, 0j)


def system(filter_response, f, gain_in=None, gain_out=None):
    """Phasor matrices (I, Q in to I, Q out) of a complex filter between two real I/Q imbalances.

    For Y = h * X the I and Q phasors see S = (H(f) + conj H(-f)) / 2 on the diagonal
    and D = (H(f) - conj H(-f)) / 2 across, as [[S, jD], [-jD, S]].
    """
    plus = filter_response(f)
    minus = np.conj(filter_response(-np.asarray(f)))
    same = (plus + minus) / 2
    cross = (plus - minus) / 2
    matrix = np.empty(np.shape(f) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = same
    matrix[..., 0, 1] = 1j * cross
    matrix[..., 1, 0] = -1j * cross
    matrix[..., 1, 1] = same
    identity = np.eye(2)
    gain_in = identity if gain_in is None else np.asarray(gain_in)
    gain_out = identity if gain_out is None else np.asarray(gain_out)
    return gain_out @ matrix @ gain_in


def ac_vectors(matrix):
    """The four output vectors for the +f stimulus (Q 90 deg behind) and the -f one."""
    positive = matrix @ np.array([1, -1j])
    negative = matrix @ np.array([1, 1j])
    return {
        "yi_pos": positive[..., 0],
        "yq_pos": positive[..., 1],
        "yi_neg": negative[..., 0],
        "yq_neg": negative[..., 1],
    }


def powers(vectors):
    return (
        measure.output_power(vectors["yi_pos"], vectors["yq_pos"]),
        measure.output_power(vectors["yi_neg"], vectors["yq_neg"]),
    )


SWAP = np.array([[0, 1], [1, 0]])
GAIN_IN = np.array([[1.0, 0.0], [0.03, 1.02]])
GAIN_OUT = np.array([[0.99, -0.02], [0.0, 1.01]])
SWEEP = np.arange(1, 181) * 0.25 * MHZ


def butterworth_irr_db(at, centre, edge=10 * MHZ):
    return 10 * math.log10((1 + ((-at - centre) / edge) ** 6) / (1 + ((at - centre) / edge) ** 6))


def uneven_time(start, stop, largest, seed, late=0.0):
    """Time points as ngspice would give them: uneven steps, both ends included."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, int((stop - start) / (0.3 * largest)) + 10) * largest
    time = start + late + np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def two_tone(time, lines):
    return sum(amplitude * np.exp(2j * np.pi * f * time + 1j * (0.3 + f / 1e8)) for f, amplitude in lines.items())


# Reader

def test_reads_ngspice_ac_file():
    record = wrdata.read(CASES / "one_pole_ac.txt", "frequency")
    assert record.scale.size == 40
    assert record.scale[19] == 20 * MHZ
    assert record.complex("yi_pos")[19] == pytest.approx(1.0)
    assert record.complex("yq_pos")[19] == pytest.approx(-1j)
    assert abs(record.complex("yi_neg")[19]) ** 2 == pytest.approx(1 / 17)


def test_reads_time_file_with_real_columns(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(
        " time            time            yi              v(c)           \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.00000000e+00 \n"
        " 1.00000000e-11  1.00000000e-11  2.50825695e-06  1.25538135e-06 \n"
    )
    record = wrdata.read(path, "time")
    assert record.real("yi")[1] == pytest.approx(2.50825695e-06)
    assert record.real("v(c)")[0] == 1.0


GOOD_AC = (
    " frequency yi_pos yi_pos yq_pos yq_pos\n"
    " 1.0e+06  1.0e+00 0.0e+00 0.0e+00 -1.0e+00\n"
    " 2.0e+06  9.0e-01 1.0e-01 1.0e-01 -9.0e-01\n"
    " 3.0e+06  8.0e-01 2.0e-01 2.0e-01 -8.0e-01\n"
)

BAD_AC = {
    "empty": "",
    "no header": GOOD_AC.split("\n", 1)[1],
    "wrong scale": GOOD_AC.replace("frequency", "time"),
    "short line": GOOD_AC.replace(" 9.0e-01 1.0e-01 1.0e-01", " 9.0e-01 1.0e-01"),
    "long line": GOOD_AC.replace("-9.0e-01", "-9.0e-01 0.0e+00"),
    "garbled number": GOOD_AC.replace("8.0e-01 2.0e-01", "8.0e-01 2.0e-O1"),
    "nan": GOOD_AC.replace("9.0e-01 1.0e-01", "nan 1.0e-01"),
    "three columns of one name": GOOD_AC.replace("yq_pos yq_pos", "yi_pos yq_pos"),
    "name written twice": GOOD_AC.replace("yq_pos yq_pos", "yi_pos yi_pos"),
    "frequency repeats": GOOD_AC.replace("3.0e+06", "2.0e+06"),
    "one data line": "\n".join(GOOD_AC.split("\n")[:2]) + "\n",
    "second header": GOOD_AC + GOOD_AC,
}


@pytest.mark.parametrize("case", BAD_AC)
def test_reader_rejects_bad_file(tmp_path, case):
    path = tmp_path / "ac.txt"
    path.write_text(BAD_AC[case])
    with pytest.raises(MeasureError):
        wrdata.read(path, "frequency")


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        wrdata.read(tmp_path / "absent.txt", "frequency")


def test_reader_rejects_falling_time(tmp_path):
    path = write_wrdata(tmp_path / "t.txt", "time", [0, 2e-9, 1e-9], {"yi": np.zeros(3)})
    with pytest.raises(MeasureError, match="does not rise"):
        wrdata.read(path, "time")


def test_missing_or_wrong_kind_of_vector_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(GOOD_AC)
    record = wrdata.read(path, "frequency")
    with pytest.raises(MeasureError, match="no vector yi_neg"):
        record.complex("yi_neg")
    with pytest.raises(MeasureError, match="complex"):
        record.real("yi_pos")


# Image rejection

def test_one_pole_from_ngspice():
    # H(f) = 1 / (1 + j (f - 20 MHz) / 10 MHz), so the image at -20 MHz is 17 times weaker in power
    record = wrdata.read(CASES / "one_pole_ac.txt", "frequency")
    positive = measure.output_power(record.complex("yi_pos"), record.complex("yq_pos"))
    negative = measure.output_power(record.complex("yi_neg"), record.complex("yq_neg"))

    assert measure.image_rejection_db(record.scale, positive, negative) == pytest.approx(10 * math.log10(17), abs=1e-6)
    assert measure.band_edges(record.scale, positive) == pytest.approx((10 * MHZ, 30 * MHZ), abs=100)
    assert measure.centre_frequency(record.scale, positive) == pytest.approx(20 * MHZ, abs=100)
    assert measure.ripple_db(record.scale, positive) == pytest.approx(10 * math.log10(1.64), abs=1e-6)


def test_butterworth_figures_match_closed_form():
    f = np.arange(1, 401) * 0.1 * MHZ
    positive, negative = powers(ac_vectors(system(butterworth, f)))

    assert measure.image_rejection_db(f, positive, negative) == pytest.approx(10 * math.log10(4097), abs=1e-6)
    worst, where = measure.worst_image_rejection_db(f, positive, negative, 10 * MHZ, 30 * MHZ)
    assert worst == pytest.approx(10 * math.log10(365), abs=1e-6)
    assert where == pytest.approx(10 * MHZ)
    assert measure.ripple_db(f, positive) == pytest.approx(10 * math.log10(1 + 0.8**6), abs=1e-6)
    lower, upper = measure.band_edges(f, positive)
    assert lower == pytest.approx(10 * MHZ, abs=2e3)
    assert upper == pytest.approx(30 * MHZ, abs=2e3)


def test_image_rejection_interpolates_between_samples():
    f = np.array([16, 18, 19.5, 20.5, 22, 24]) * MHZ
    positive = np.full(f.size, 2.0)
    negative = 2.0 * 10 ** (-(30 + (f - 19.5 * MHZ) / MHZ * 4) / 10)
    assert measure.image_rejection_db(f, positive, negative) == pytest.approx(32.0, abs=1e-9)


def test_image_rejection_counts_iq_imbalance():
    # an ideal analytic filter, so only a 2% gain error on the Q input leaks the passband into the image
    f = np.linspace(5, 35, 31) * MHZ
    epsilon = 0.02
    vectors = ac_vectors(system(analytic, f, gain_in=np.diag([1.0, 1.0 + epsilon])))
    positive, negative = powers(vectors)
    expected = 20 * math.log10((2 + epsilon) / epsilon)
    assert measure.image_rejection_db(f, positive, negative) == pytest.approx(expected, abs=1e-9)


def test_swapping_i_and_q_flips_the_sign():
    matched = powers(ac_vectors(system(butterworth, SWEEP)))
    mismatched = system(butterworth, SWEEP, GAIN_IN, GAIN_OUT)
    straight = powers(ac_vectors(mismatched))
    swapped = powers(ac_vectors(SWAP @ mismatched @ SWAP))

    irr_matched = measure.image_rejection_db(SWEEP, *matched)
    irr_straight = measure.image_rejection_db(SWEEP, *straight)
    irr_swapped = measure.image_rejection_db(SWEEP, *swapped)
    assert irr_straight > 20
    assert irr_straight < irr_matched - 0.5
    assert irr_swapped == pytest.approx(-irr_straight, abs=1e-9)


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_worst_over_band_either_end(worst_at):
    f = np.array([5, 10, 15, 20, 25, 30, 35]) * MHZ
    ratio_db = np.array([20, 26, 31, 36, 32, 28, 22], dtype=float)
    if worst_at == "last":
        ratio_db = ratio_db[::-1]
    positive = np.ones(f.size)
    negative = 10 ** (-ratio_db / 10)

    worst, where = measure.worst_image_rejection_db(f, positive, negative, 10 * MHZ, 30 * MHZ)
    assert worst == pytest.approx(26.0)
    assert where == (10 * MHZ if worst_at == "first" else 30 * MHZ)


def test_worst_over_band_includes_interpolated_ends():
    f = np.array([5, 10, 15, 20, 25, 30, 35]) * MHZ
    ratio_db = np.array([20, 26, 31, 36, 32, 28, 22], dtype=float)
    worst, where = measure.worst_image_rejection_db(f, np.ones(7), 10 ** (-ratio_db / 10), 12 * MHZ, 31 * MHZ)
    assert worst == pytest.approx(28.0 - 6.0 / 5)
    assert where == 31 * MHZ


# Centre frequency and ripple

def skirt_response(f, lower_edge, upper_edge, peak_db=7.0):
    """Flat top with straight skirts in dB (3 and 1.5 dB per MHz) through the given half-power edges."""
    rising = 3.0 * (f - lower_edge) / MHZ + measure.HALF_POWER_DB
    falling = -1.5 * (f - upper_edge) / MHZ + measure.HALF_POWER_DB
    level = np.minimum(0.0, np.minimum(rising, falling)) + peak_db
    return 10 ** (level / 10)


def test_edges_of_an_asymmetric_response():
    f = np.arange(0, 51) * MHZ + 0.5 * MHZ
    positive = skirt_response(f, 11.3 * MHZ, 31.7 * MHZ)
    lower, upper = measure.band_edges(f, positive)
    assert lower == pytest.approx(11.3 * MHZ, abs=1e-3)
    assert upper == pytest.approx(31.7 * MHZ, abs=1e-3)
    assert measure.centre_frequency(f, positive) == pytest.approx(21.5 * MHZ, abs=1e-3)


@pytest.mark.parametrize("side", ["below", "above"])
def test_missing_edge_fails(side):
    f = np.arange(0, 51) * MHZ + 0.5 * MHZ
    f = f[f > 12 * MHZ] if side == "below" else f[f < 30 * MHZ]
    positive = skirt_response(f, 11.3 * MHZ, 31.7 * MHZ)
    with pytest.raises(MeasureError, match=f"no -3 dB edge {side}"):
        measure.band_edges(f, positive)


def test_ripple_needs_the_whole_band():
    f = np.arange(13, 40) * MHZ
    with pytest.raises(MeasureError, match="outside"):
        measure.ripple_db(f, np.ones(f.size))


def test_ripple_needs_samples_inside_the_band():
    f = np.array([0, 10, 15, 25, 30, 40]) * MHZ
    with pytest.raises(MeasureError, match="samples inside"):
        measure.ripple_db(f, np.ones(f.size))


def test_zero_at_dc_is_allowed():
    # an AC-coupled filter swept from 0 Hz gives exactly zero there
    f = np.arange(0, 161) * 0.25 * MHZ
    positive, negative = powers(ac_vectors(system(butterworth, f)))
    positive[0] = negative[0] = 0
    assert measure.image_rejection_db(f, positive, negative) == pytest.approx(10 * math.log10(4097), abs=1e-6)
    assert measure.centre_frequency(f, positive) == pytest.approx(20 * MHZ, abs=2e3)
    assert measure.ripple_db(f, positive) == pytest.approx(10 * math.log10(1 + 0.8**6), abs=1e-6)


@pytest.mark.parametrize("figure", ["irr", "centre", "ripple"])
def test_zero_where_a_figure_reads_it_fails(figure):
    f = np.arange(0, 161) * 0.25 * MHZ
    positive, negative = powers(ac_vectors(system(butterworth, f)))
    if figure == "irr":
        negative[80] = 0
        call = lambda: measure.image_rejection_db(f, positive, negative)
    elif figure == "centre":
        positive[40] = 0
        call = lambda: measure.centre_frequency(f, positive)
    else:
        positive[48] = 0
        call = lambda: measure.ripple_db(f, positive)
    with pytest.raises(MeasureError, match="not finite"):
        call()


@pytest.mark.parametrize("value", [np.nan, np.inf, -1.0])
def test_bad_power_fails(value):
    f = np.arange(1, 41) * MHZ
    positive = np.ones(f.size)
    positive[3] = value
    with pytest.raises(MeasureError, match="not finite"):
        measure.ripple_db(f, positive)


def test_silent_response_fails():
    f = np.arange(1, 41) * MHZ
    with pytest.raises(MeasureError, match="zero at every"):
        measure.centre_frequency(f, np.zeros(f.size))


# Trim code

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("centres, nearest", [
    ({3: 20.1e6, 4: 20.5e6}, 3),
    ({3: 19.5e6, 4: 19.9e6}, 4),
    ({7: 19.2e6, 8: 20.3e6, 9: 21.4e6}, 8),
])
def test_nearest_code(centres, nearest, order):
    assert measure.nearest_code(dict(list(centres.items())[::order])) == nearest


def test_nearest_code_tie_takes_the_lower_code():
    assert measure.nearest_code({6: 20.2e6, 5: 19.8e6}) == 5


def test_nearest_code_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.nearest_code({})


# IM3

IM3_CASES = {
    "negative 14 only": ({18e6: 1.0, 22e6: 0.8, -14e6: 0.004}, 20 * math.log10(0.004 / 0.8)),
    "negative 26 only": ({18e6: 0.8, 22e6: 1.0, -26e6: 0.002}, 20 * math.log10(0.002 / 0.8)),
    "largest first": ({18e6: 1.0, 22e6: 1.0, 14e6: 0.01, 26e6: 0.003}, -40.0),
    "largest last": ({18e6: 1.0, 22e6: 1.0, 14e6: 0.003, 26e6: 0.01}, -40.0),
    "smaller tone first": ({18e6: 0.5, 22e6: 1.0, 26e6: 0.005, 30e6: 0.1}, -40.0),
    "smaller tone last": ({18e6: 1.0, 22e6: 0.5, -14e6: 0.005, 10e6: 0.1}, -40.0),
}


@pytest.mark.parametrize("case", IM3_CASES)
def test_im3_known_products(case):
    lines, expected = IM3_CASES[case]
    # the record starts a little after the window, as with tran's tstart
    time = uneven_time(2 * US, 3 * US, 1e-9, seed=11, late=0.14e-9)
    y = two_tone(time, lines) + 0.05
    assert measure.im3_dbc(time, y) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("span", [0.9 * US, 0.998 * US, 1.002 * US, 2 * US])
def test_im3_window_of_wrong_length_fails(span):
    time = uneven_time(0, span, 1e-9, seed=5)
    y = two_tone(time, {18e6: 1.0, 22e6: 1.0})
    with pytest.raises(MeasureError, match="spans"):
        measure.im3_dbc(time, y)


def test_im3_coarse_steps_fail():
    time = uneven_time(0, US, 6e-9, seed=5)
    with pytest.raises(MeasureError, match="time step"):
        measure.im3_dbc(time, two_tone(time, {18e6: 1.0, 22e6: 1.0}))


def test_im3_missing_tone_fails():
    time = np.linspace(0, US, 2001)
    with pytest.raises(MeasureError, match="tone is missing"):
        measure.im3_dbc(time, np.zeros(time.size, dtype=complex))


# Transient function check

WINDOWS = ((12 * US, 13 * US), (13 * US, 14 * US))


def func_record(seed, wanted=0.5, image=0.01, settle_at=9.9 * US):
    """Supply ramp to 1.2 V at 10 us, then a +20 MHz window and a -20 MHz window.

    Each window also carries DC and the tone at the mirror frequency, which
    must not count.
    """
    quiet = np.linspace(0, 12 * US, 121)
    time = np.concatenate([quiet[:-1], uneven_time(12 * US, 14 * US, 1e-9, seed)])
    w = 2 * np.pi * 20e6
    y = np.where(
        time < 13 * US,
        wanted * np.exp(1j * w * time) + 0.03 * np.exp(-1j * w * time),
        image * np.exp(-1j * w * time + 0.7j) + 0.2 * np.exp(1j * w * time),
    )
    y = np.where(time < 12 * US, 0, y) + (0.02 + 0.01j)
    vreg = 1.2 * np.clip(time / (settle_at / 0.99), 0, 1)
    return time, y, vreg


def test_transient_image_rejection_known():
    time, y, _ = func_record(seed=3)
    value = measure.transient_image_rejection_db(time, y, *WINDOWS)
    assert value == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.01)


def test_transient_swap_flips_the_sign():
    # I and Q exchanged at both ports: the output becomes j conj(Y), and the +20 MHz
    # stimulus now arrives in the second window
    time, y, _ = func_record(seed=3)
    straight = measure.transient_image_rejection_db(time, y, *WINDOWS)
    swapped = measure.transient_image_rejection_db(time, 1j * np.conj(y), WINDOWS[1], WINDOWS[0])
    assert straight == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.01)
    assert swapped == pytest.approx(-straight, abs=1e-9)


@pytest.mark.parametrize("window, message", [
    ((13.5 * US, 14.5 * US), "outside"),
    ((11 * US, 11.5 * US), "time step"),
    ((12 * US, 13.01 * US), "whole number"),
    ((13 * US, 12 * US), "start before"),
])
def test_bad_tone_window_fails(window, message):
    time, y, _ = func_record(seed=3)
    with pytest.raises(MeasureError, match=message):
        measure.tone_power(time, y, window[0], window[1], 20e6)


@pytest.mark.parametrize("settle_at", [9.9 * US, 4.2 * US])
def test_settling_of_a_ramp(settle_at):
    time, _, vreg = func_record(seed=3, settle_at=settle_at)
    assert measure.settling_time(time, vreg) == pytest.approx(settle_at, abs=1e-12)


@pytest.mark.parametrize("excursion, seed", [(1.05, 8), (0.95, 9)])
def test_settling_after_overshoot_or_undershoot(excursion, seed):
    # 5% off at 12 us, back to 1.00 V at 14 us, so it enters the 1% band at 13.6 us
    knots_time = np.array([0, 10, 12, 14, 30]) * US
    knots_value = np.array([0, 1.0, excursion, 1.0, 1.0])
    time = uneven_time(0, 30 * US, 0.37 * US, seed=seed)
    vreg = np.interp(time, knots_time, knots_value)
    assert measure.settling_time(time, vreg) == pytest.approx(13.6 * US, abs=1e-12)


def test_settling_record_must_start_at_zero():
    time = np.linspace(1 * US, 20 * US, 50)
    with pytest.raises(MeasureError, match="not at 0"):
        measure.settling_time(time, np.ones(time.size))


def test_settling_to_zero_fails():
    time = np.linspace(0, 20 * US, 50)
    with pytest.raises(MeasureError, match="zero"):
        measure.settling_time(time, np.zeros(time.size))


# Entry point

def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def write_code(folder, code, centre, response=butterworth):
    def shifted(f):
        return response(f, centre=centre)
    vectors = ac_vectors(system(shifted, SWEEP))
    return write_wrdata(Path(folder) / f"ac_code{code}.txt", "frequency", SWEEP, vectors)


TRIM_CASES = {
    "nearest first": ({7: 20.1e6, 8: 20.6e6, 9: 21.1e6}, 7),
    "nearest last": ({7: 19.0e6, 8: 19.5e6, 9: 19.9e6}, 9),
    "nearest is code 8": ({7: 20.7e6, 8: 20.25e6, 9: 19.6e6}, 8),
}


@pytest.mark.parametrize("case", TRIM_CASES)
def test_post_ac_benches_use_nearest_code(tmp_path, monkeypatch, capsys, case):
    centres, nearest = TRIM_CASES[case]
    for code, centre in centres.items():
        write_code(tmp_path, code, centre)
    centre = centres[nearest]

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "f0")
    assert status == 0
    assert figures["code"] == nearest
    assert figures["f0_mhz"] == pytest.approx(centre / MHZ, abs=2e-3)
    assert figures["f0_untrimmed_mhz"] == pytest.approx(centres[8] / MHZ, abs=2e-3)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "irr")
    assert status == 0
    band = np.linspace(10, 30, 2001) * MHZ
    edge = min(butterworth_irr_db(f, centre) for f in band)
    assert figures == pytest.approx({"irr_db": butterworth_irr_db(20 * MHZ, centre), "irr_edge_db": edge,
                                     "code": nearest}, abs=1e-4)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "ripple")
    assert status == 0
    droop = max(((12 * MHZ - centre) / 10e6) ** 6, ((28 * MHZ - centre) / 10e6) ** 6)
    assert figures["ripple_db"] == pytest.approx(10 * math.log10(1 + droop), abs=1e-3)


def test_post_reads_the_ngspice_case(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "one_pole_ac.txt", tmp_path / "ac_code8.txt")
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "irr")
    assert status == 0
    # one pole: |H(-f)|^2 / |H(f)|^2 = (1 + ((f - 20) / 10)^2) / (1 + ((f + 20) / 10)^2), worst at 10 MHz
    assert figures == {"irr_db": pytest.approx(10 * math.log10(17), abs=1e-4),
                       "irr_edge_db": pytest.approx(10 * math.log10(10 / 2), abs=1e-4), "code": 8}


def damage(folder, name, old, new):
    path = Path(folder) / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def truncate(folder, name, keep):
    path = Path(folder) / name
    path.write_text("\n".join(path.read_text().splitlines()[:keep]) + "\n")


AC_FAULTS = {
    "no codes": lambda folder: None,
    "code out of range": lambda folder: write_code(folder, 16, 20e6),
    "code with a leading zero": lambda folder: write_code(folder, "07", 20e6),
    "garbled line in one code": lambda folder: damage(folder, "ac_code9.txt", "e+06 ", "e+O6 "),
    "nan in one code": lambda folder: damage(folder, "ac_code7.txt", " 1.", " nan"),
    "missing column": lambda folder: damage(folder, "ac_code8.txt", "yq_neg", "yq_nog"),
    "truncated file": lambda folder: truncate(folder, "ac_code9.txt", 2),
    "no edge in one code": lambda folder: write_code(folder, 3, 44e6),
}


@pytest.mark.parametrize("bench", ["irr", "f0", "ripple"])
@pytest.mark.parametrize("fault", AC_FAULTS)
def test_post_ac_faults_fail(tmp_path, monkeypatch, capsys, bench, fault):
    if fault != "no codes":
        for code, centre in {7: 20.6e6, 8: 20.1e6, 9: 19.6e6}.items():
            write_code(tmp_path, code, centre)
    AC_FAULTS[fault](tmp_path)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, bench)
    assert status != 0
    assert figures == {}
    assert len(err.splitlines()) == 1


def test_complex_axis_joins_both_sides():
    f = np.array([0.0, 1.0, 2.0]) * MHZ
    axis, power = measure.complex_axis(f, [0.0, 2.0, 3.0], [0.0, 5.0, 7.0])
    assert list(axis / MHZ) == [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert list(power) == [7.0, 5.0, 0.0, 2.0, 3.0]


def test_complex_axis_keeps_a_sweep_that_starts_above_zero():
    f = np.array([1.0, 2.0]) * MHZ
    axis, power = measure.complex_axis(f, [2.0, 3.0], [5.0, 7.0])
    assert list(axis / MHZ) == [-2.0, -1.0, 1.0, 2.0]
    assert list(power) == [7.0, 5.0, 2.0, 3.0]


def test_complex_axis_lengths_must_agree():
    with pytest.raises(MeasureError):
        measure.complex_axis([1.0, 2.0], [1.0], [1.0, 2.0])


@pytest.mark.parametrize("centre", [-20e6, -18.5e6])
def test_post_f0_finds_a_filter_on_the_image_side(tmp_path, monkeypatch, capsys, centre):
    for code in (7, 8):
        write_code(tmp_path, code, centre)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "f0")
    assert status == 0
    assert figures["f0_untrimmed_mhz"] == pytest.approx(centre / 1e6, abs=1e-3)


def test_post_f0_needs_code_8(tmp_path, monkeypatch, capsys):
    write_code(tmp_path, 9, 20e6)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "f0")
    assert (status, figures) == (1, {})
    assert "untrimmed" in err


def im3_file(folder, lines, span=US):
    time = uneven_time(4 * US, 4 * US + span, 0.8e-9, seed=21)
    y = two_tone(time, lines)
    return write_wrdata(Path(folder) / "im3.txt", "time", time, {"yi": y.real, "yq": y.imag})


def test_post_im3(tmp_path, monkeypatch, capsys):
    im3_file(tmp_path, {18e6: 0.1, 22e6: 0.09, -26e6: 0.0009})
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "im3")
    assert status == 0
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("fault", ["missing file", "missing column", "short window", "nan"])
def test_post_im3_faults_fail(tmp_path, monkeypatch, capsys, fault):
    if fault != "missing file":
        im3_file(tmp_path, {18e6: 0.1, 22e6: 0.09}, span=0.95 * US if fault == "short window" else US)
    if fault == "missing column":
        damage(tmp_path, "im3.txt", "yq", "yy")
    if fault == "nan":
        damage(tmp_path, "im3.txt", " 4.", " nan")
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "im3")
    assert (status, figures) == (1, {})
    assert len(err.splitlines()) == 1


def write_func(folder, windows="1.2e-05 1.3e-05 1.3e-05 1.4e-05\n", seed=3):
    time, y, vreg = func_record(seed=seed)
    write_wrdata(Path(folder) / "func.txt", "time", time, {"yi": y.real, "yq": y.imag, "vreg": vreg})
    if windows is not None:
        (Path(folder) / "func_windows.txt").write_text(windows)


def test_post_func(tmp_path, monkeypatch, capsys):
    write_func(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "func")
    assert status == 0
    assert figures["irr_tran_db"] == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(9.9, abs=1e-4)


@pytest.mark.parametrize("windows", [
    None,
    "",
    "1.2e-05 1.3e-05 1.3e-05\n",
    "1.2e-05 1.3e-05 1.3e-05 1.4e-05\n1.2e-05 1.3e-05 1.3e-05 1.4e-05\n",
    "1.2e-05 1.3e-05 1.3e-05 1.4e-O5\n",
    "1.2e-05 1.3e-05 1.35e-05 1.45e-05\n",
    "1.2e-05 1.3e-05 nan 1.4e-05\n",
])
def test_post_func_bad_windows_fail(tmp_path, monkeypatch, capsys, windows):
    write_func(tmp_path, windows)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "func")
    assert (status, figures) == (1, {})
    assert len(err.splitlines()) == 1


def test_post_func_missing_vreg_fails(tmp_path, monkeypatch, capsys):
    write_func(tmp_path)
    damage(tmp_path, "func.txt", "vreg", "vref")
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "func")
    assert (status, figures) == (1, {})
    assert "vreg" in err


def test_post_usage_errors(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["irr"]) == 2
    assert post.main(["noise"]) == 2
    assert capsys.readouterr().out == ""


def test_entry_point_as_a_module(tmp_path):
    shutil.copy(CASES / "one_pole_ac.txt", tmp_path / "ac_code8.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-m", "aureate.post", "f0"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["f0_mhz = 20", "f0_untrimmed_mhz = 20", "code = 8"]

    (tmp_path / "ac_code8.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "aureate.post", "f0"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
