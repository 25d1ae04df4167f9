"""Figures of the filter benches, computed from sampled responses."""

import math

import numpy as np

HALF_POWER_DB = 10 * math.log10(0.5)
TARGET_CENTRE = 20e6
RIPPLE_BAND = (12e6, 28e6)
IMAGE_BAND = (10e6, 30e6)

IM3_WINDOW = 1e-6
IM3_TONES = (18e6, 22e6)
IM3_PRODUCTS = (14e6, 26e6, -14e6, -26e6)
TRAN_TONE = 20e6

# The IM3 record is the window itself. A deck that starts its record with tran's
# tstart gets its first sample up to one step late, so we hold the first value over
# at most this gap (about -70 dBc of error at 1 ns).
WINDOW_TOLERANCE = 1e-9

# Linear interpolation of ngspice's uneven steps leaves a floor near -60 dBc at ten
# samples per period of the highest frequency measured, and near -80 dBc at twenty.
SAMPLES_PER_PERIOD = 10

MIN_AC_POINTS = 5
MIN_BAND_POINTS = 5
SETTLE_TOLERANCE = 0.01


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


def _finite(value, what):
    if not np.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return float(value)


def _interpolate(x, y, at, what):
    if at < x[0] or at > x[-1]:
        raise MeasureError(f"{what}: {at:g} lies outside the record ({x[0]:g} to {x[-1]:g})")
    with np.errstate(invalid="ignore"):
        return float(np.interp(at, x, y))


# AC responses

def output_power(in_phase, quadrature):
    """Power summed over the I and Q outputs, from their complex AC phasors."""
    return np.abs(np.asarray(in_phase)) ** 2 + np.abs(np.asarray(quadrature)) ** 2


def _sweep(frequency, *powers):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < MIN_AC_POINTS:
        raise MeasureError(f"an AC sweep needs at least {MIN_AC_POINTS} points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.diff(frequency) > 0):
        raise MeasureError("AC frequencies must be finite and rising")

    levels = []
    for power in powers:
        power = np.asarray(power, dtype=float)
        if power.shape != frequency.shape:
            raise MeasureError("response and frequency differ in length")
        if not np.all(np.isfinite(power)) or np.any(power < 0):
            raise MeasureError("response is not finite or is negative")
        if not np.any(power > 0):
            raise MeasureError("response is zero at every frequency")

        # An AC-coupled output is exactly zero at 0 Hz. Its level of -inf stays in,
        # and any figure that reads it comes out non-finite and fails.
        with np.errstate(divide="ignore"):
            levels.append(10 * np.log10(power))
    return frequency, levels


def image_rejection_db(frequency, power_pos, power_neg, at=TARGET_CENTRE):
    """Image rejection in dB at one frequency, interpolated between samples.

    power_pos is the output power for the +f stimulus and power_neg the one for
    the -f stimulus, both at the AC frequency f.
    """
    frequency, (pos, neg) = _sweep(frequency, power_pos, power_neg)
    with np.errstate(invalid="ignore"):
        ratio = pos - neg
    value = _interpolate(frequency, ratio, at, "image rejection")
    return _finite(value, "image rejection")


def worst_image_rejection_db(frequency, power_pos, power_neg, low, high):
    """Lowest image rejection over [low, high], and the frequency where it falls.

    Each image at -f is held against its own +f. Both band ends are included by
    interpolation.
    """
    frequency, (pos, neg) = _sweep(frequency, power_pos, power_neg)
    if not low < high:
        raise MeasureError("band must have low below high")
    with np.errstate(invalid="ignore"):
        ratio = pos - neg

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.array([_interpolate(frequency, ratio, f, "image rejection band") for f in points])

    worst = int(np.argmin(values))
    return _finite(values[worst], "image rejection"), float(points[worst])


def _crossing(f_a, level_a, f_b, level_b, level):
    with np.errstate(invalid="ignore"):
        return f_a + (f_b - f_a) * (level - level_a) / (level_b - level_a)


def band_edges(frequency, power_pos):
    """Lower and upper half-power edges of the positive response.

    The level is taken relative to the response's own maximum, and each edge is
    the first crossing met walking outward from the peak.
    """
    frequency, (level,) = _sweep(frequency, power_pos)
    level = level - level.max()
    peak = int(np.argmax(level))
    below = level < HALF_POWER_DB

    lower_side = np.flatnonzero(below[:peak])
    if lower_side.size == 0:
        raise MeasureError("response has no -3 dB edge below its peak")
    i = int(lower_side[-1])
    lower = _crossing(frequency[i], level[i], frequency[i + 1], level[i + 1], HALF_POWER_DB)

    upper_side = np.flatnonzero(below[peak + 1:])
    if upper_side.size == 0:
        raise MeasureError("response has no -3 dB edge above its peak")
    j = peak + 1 + int(upper_side[0])
    upper = _crossing(frequency[j - 1], level[j - 1], frequency[j], level[j], HALF_POWER_DB)

    return _finite(lower, "lower -3 dB edge"), _finite(upper, "upper -3 dB edge")


def complex_axis(frequency, power_pos, power_neg):
    """One response over negative and positive frequency.

    The negative stimulus at f is the filter's response at -f, so a filter that
    has moved to the image side is still found, at a negative centre.
    """
    frequency, power_pos, power_neg = (np.asarray(x, dtype=float) for x in (frequency, power_pos, power_neg))
    if not (frequency.shape == power_pos.shape == power_neg.shape):
        raise MeasureError("responses and frequency differ in length")
    below = frequency > 0 if frequency.size and frequency[0] == 0 else slice(None)
    return (np.concatenate([-frequency[below][::-1], frequency]),
            np.concatenate([power_neg[below][::-1], power_pos]))


def centre_frequency(frequency, power_pos):
    """Midpoint of the half-power edges of the positive response."""
    lower, upper = band_edges(frequency, power_pos)
    return _finite((lower + upper) / 2, "centre frequency")


def ripple_db(frequency, power_pos, low=RIPPLE_BAND[0], high=RIPPLE_BAND[1]):
    """Maximum less minimum of the positive response in dB over [low, high]."""
    frequency, (level,) = _sweep(frequency, power_pos)
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise MeasureError(f"ripple band needs at least {MIN_BAND_POINTS} samples inside it")

    values = np.concatenate([
        [_interpolate(frequency, level, low, "ripple band")],
        level[inside],
        [_interpolate(frequency, level, high, "ripple band")],
    ])
    return _finite(values.max() - values.min(), "ripple")


def nearest_code(centres, target=TARGET_CENTRE):
    """Trim code whose centre frequency lies nearest the target (a tie takes the lower code)."""
    if not centres:
        raise MeasureError("no trim code to choose from")
    for code, centre in centres.items():
        _finite(centre, f"centre frequency of code {code}")
    return min(sorted(centres), key=lambda code: abs(centres[code] - target))


# Transient records

def _timeline(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in length")
    if time.size < 2:
        raise MeasureError("a transient record needs at least 2 samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("transient record is not finite")

    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time runs backwards in the record")

    # ngspice can print two steps at one time stamp near a breakpoint, keep the later
    keep = np.append(step > 0, True)
    return time[keep], values[keep]


def _check_density(time, start, stop, highest):
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 1, time.size)
    if last - first < 2:
        raise MeasureError("too few samples in the window")
    limit = 1 / (SAMPLES_PER_PERIOD * abs(highest))
    largest = float(np.max(np.diff(time[first:last])))
    if largest > limit * (1 + 1e-9):
        raise MeasureError(
            f"time step of {largest * 1e9:.3g} ns in the window, "
            f"more than {limit * 1e9:.3g} ns at {abs(highest) / 1e6:g} MHz")


def _whole_cycles(length, frequency, what):
    cycles = length * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) == 0:
        raise MeasureError(f"{what}: {length * 1e6:.6g} us is not a whole number of periods at {frequency / 1e6:g} MHz")


def resample(time, values, start, stop, highest):
    """Samples on a uniform grid over [start, stop), the stop point left out.

    highest is the highest frequency that the caller will read, and sets the
    largest time step allowed in the window.
    """
    time, values = _timeline(time, values)
    if not start < stop:
        raise MeasureError("window must start before it stops")
    if start < time[0] - WINDOW_TOLERANCE or stop > time[-1] + 1e-12:
        raise MeasureError(
            f"window {start * 1e6:.6g} to {stop * 1e6:.6g} us lies outside the record "
            f"({time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us)")
    _check_density(time, start, stop, highest)

    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = 1 << max(12, int(math.ceil(math.log2(max(inside, 2)))))
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def im3_dbc(time, y_complex):
    """Two-tone IM3 in dBc from Y = y_I + j*y_Q over a record of exactly one window.

    The record must span IM3_WINDOW within WINDOW_TOLERANCE. The window is taken
    as the IM3_WINDOW that ends on the last sample. The largest product at
    +-14 or +-26 MHz is held against the smaller of the two tones.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("an IM3 record needs at least 2 samples")
    span = float(time[-1] - time[0])
    if abs(span - IM3_WINDOW) > WINDOW_TOLERANCE:
        raise MeasureError(f"IM3 record spans {span * 1e6:.6g} us, not {IM3_WINDOW * 1e6:g} us")

    stop = float(time[-1])
    start = stop - IM3_WINDOW
    lines = IM3_TONES + IM3_PRODUCTS
    highest = max(abs(f) for f in lines)
    grid, y = resample(time, np.asarray(y_complex, dtype=complex), start, stop, highest)
    spectrum = np.fft.fft(y) / y.size

    def line(frequency):
        _whole_cycles(IM3_WINDOW, frequency, "IM3 line")
        return abs(spectrum[int(round(frequency * IM3_WINDOW)) % y.size])

    tone = min(line(f) for f in IM3_TONES)
    product = max(line(f) for f in IM3_PRODUCTS)
    if tone == 0:
        raise MeasureError("an IM3 tone is missing from the output")
    with np.errstate(divide="ignore"):
        value = 20 * np.log10(product / tone)
    return _finite(value, "IM3")


def tone_power(time, y_complex, start, stop, frequency):
    """Power of Y at one frequency over [start, stop], by a single-bin DFT.

    The window must hold a whole number of periods, so that DC and other whole
    harmonics of the window fall out.
    """
    _whole_cycles(stop - start, frequency, "tone window")
    grid, y = resample(time, np.asarray(y_complex, dtype=complex), start, stop, frequency)
    amplitude = np.mean(y * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(abs(amplitude) ** 2)


def transient_image_rejection_db(time, y_complex, positive, negative, frequency=TRAN_TONE):
    """Output power at +f in the positive window over that at -f in the negative one, in dB.

    positive and negative are (start, stop) pairs in seconds.
    """
    wanted = tone_power(time, y_complex, positive[0], positive[1], frequency)
    image = tone_power(time, y_complex, negative[0], negative[1], -frequency)
    if image == 0:
        raise MeasureError("no output at all in the image window")
    with np.errstate(divide="ignore"):
        value = 10 * np.log10(wanted / image)
    return _finite(value, "transient image rejection")


def settling_time(time, value, tolerance=SETTLE_TOLERANCE):
    """Time from t = 0 after which value stays within tolerance of its last sample.

    The crossing into the band is interpolated between samples. A record that
    does not start at t = 0 cannot show when settling began, and fails.
    """
    time, value = _timeline(time, value)
    value = value.astype(float)
    if time[0] != 0:
        raise MeasureError(f"settling record starts at {time[0]:g} s, not at 0")

    final = float(value[-1])
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so it has no tolerance band")

    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    edge = final + math.copysign(band, value[i] - final)
    return float(_crossing(time[i], value[i], time[i + 1], value[i + 1], edge))
