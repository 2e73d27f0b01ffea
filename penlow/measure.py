# ----------------------------------------------------------------------------
# measure.py    Figures from AC, noise and transient data
# ----------------------------------------------------------------------------

import numpy as np
from scipy.integrate import trapezoid


FIT_RESIDUAL = 0.01   # rms relative misfit of a second-order lowpass


class MeasureError(ValueError):
    pass


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    size = len(arrays[0])
    if size < 3 or any(len(array) != size for array in arrays):
        raise MeasureError("too few points, or columns of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("data holds nan or inf")
    return arrays


def _frequencies(frequency):
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must rise and be positive")


# ----------------------------------------------------------------------------
# AC response
# ----------------------------------------------------------------------------

def gain_db(response):
    """Magnitude in dB of a complex transfer function."""
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasureError("a zero gain has no dB value")
    return 20 * np.log10(magnitude)


def gain_at(frequency, response, at):
    """Gain in dB at one frequency, interpolated on a log frequency axis."""
    frequency, response = _checked(frequency, response)
    _frequencies(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), gain_db(response)))


def f3db(frequency, response, reference=None):
    """First frequency where the gain falls 3.0103 dB under the gain at the first point (or the reference)."""
    frequency, response = _checked(frequency, response)
    _frequencies(frequency)
    level = gain_db(response)
    target = (level[0] if reference is None else reference) - 10 * np.log10(2)
    below = np.nonzero(level < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the gain never crosses its -3 dB level inside the sweep")
    upper = below[0]
    lower = upper - 1
    share = (level[lower] - target) / (level[lower] - level[upper])
    return float(np.exp(np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower]))))


def peaking_db(frequency, response):
    """Largest gain above the gain at the first point, in dB (0 when the response never rises)."""
    frequency, response = _checked(frequency, response)
    _frequencies(frequency)
    level = gain_db(response)
    top = int(np.argmax(level))
    peak = level[top]

    # Parabola through the top three points, on a log axis
    if 0 < top < len(level) - 1:
        x = np.log(frequency[top - 1:top + 2])
        y = level[top - 1:top + 2]
        a, b, c = np.polyfit(x, y, 2)
        if a < 0:
            peak = max(peak, c - b * b / (4 * a))
    return float(max(peak - level[0], 0.0))


def biquad_fit(frequency, response, upto):
    """f0 and Q of the second-order lowpass that fits the magnitude up to a frequency.

    1/|H|^2 = (1 + (1/Q^2 - 2) x^2 + x^4) / K^2 with x = w/w0 is a quadratic in w^2, so a linear
    least-squares fit gives w0^4 = A/C and 1/Q^2 = 2 + B w0^2 / A. Poles far above f0 hardly
    touch the magnitude there, while they bend the phase."""
    frequency, response = _checked(frequency, response)
    _frequencies(frequency)
    inside = frequency <= upto
    if np.count_nonzero(inside) < 6:
        raise MeasureError("too few points under the fit's upper frequency")
    # Relative error weighting, on a frequency axis scaled to the fit's top
    square = (frequency[inside] / upto) ** 2
    inverse = 1 / np.abs(response[inside]) ** 2
    basis = np.stack([np.ones_like(square), square, square * square], axis=1) / inverse[:, None]
    (a, b, c), *_ = np.linalg.lstsq(basis, np.ones_like(square), rcond=None)
    residual = np.sqrt(np.mean((basis @ np.array([a, b, c]) - 1) ** 2))
    if a <= 0 or c <= 0 or residual > FIT_RESIDUAL:
        raise MeasureError("the response does not fit a second-order lowpass")
    x0 = (a / c) ** 0.25
    if not frequency[0] / upto < x0 <= 1:
        raise MeasureError("the fitted f0 lies outside the fitted band")
    inverse_q2 = 2 + b * x0 * x0 / a
    if inverse_q2 <= 0:
        raise MeasureError("the fit gives no real Q")
    return float(x0 * upto), float(inverse_q2 ** -0.5)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) integrated from low to high, in V."""
    frequency, density = _checked(frequency, density)
    _frequencies(frequency)
    if np.any(density < 0):
        raise MeasureError("a noise density can't be negative")
    if low < frequency[0] * (1 - 1e-6) or high > frequency[-1] * (1 + 1e-6) or low >= high:
        raise MeasureError("the band is not inside the noise sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(trapezoid(power, grid)))


# ----------------------------------------------------------------------------
# Transient spectra
# ----------------------------------------------------------------------------

def coherent_spectrum(time, value, start, period, periods, points_per_period=256):
    """Complex amplitudes of harmonics 0..N of 1/period over whole periods from start.

    The waveform is resampled on an even grid, so that each bin holds one harmonic
    of the fundamental with no leakage (harmonic k is index k * periods).
    """
    time, value = _checked(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the window is not inside the run")
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / count
    spectrum[1:] *= 2
    return spectrum


def harmonic_amplitude(time, value, start, period, periods, harmonic):
    spectrum = coherent_spectrum(time, value, start, period, periods)
    return float(np.abs(spectrum[harmonic * periods]))


def hd3_dbc(time, value, start, frequency, periods):
    """Third harmonic against the fundamental, in dBc."""
    period = 1 / frequency
    spectrum = coherent_spectrum(time, value, start, period, periods)
    first = np.abs(spectrum[periods])
    third = np.abs(spectrum[3 * periods])
    if first <= 0 or third <= 0:
        raise MeasureError("no fundamental or no third harmonic in the window")
    return float(20 * np.log10(third / first))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, value, band=0.02, floor=1e-6):
    """Last time the waveform lies outside +/-band of its final value.

    A waveform that ends under floor never started, and gets the run's length.
    """
    time, value = _checked(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    final = value[-1]
    if abs(final) < floor:
        return float(time[-1])
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(value) - 1:
        return float(time[-1])

    # Interpolate the crossing into the band
    edge = final + np.sign(value[last] - final) * band * abs(final)
    share = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def step_figures(time, value, step, target, band=0.01, tail=0.1):
    """Overshoot, settling time and static compression of a step that starts at time 0, all against
    the ideal step: step is the ideal change (the DC gain times the input step) and target the ideal
    level after it. The settled level is the mean of the last tail share of the window.

    Overshoot is the largest excursion past target, as a share of the step. Settling is the time of
    the last return into +/-band of the step around target. An output that never stays inside that band,
    because it rings on or settles short, gets the window's length, which lies past every settling
    limit. Compression is the share of the step by which the settled level falls short of target
    (negative when it goes past)."""
    time, value = _checked(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    final = float(np.mean(value[time >= time[-1] * (1 - tail)]))
    moved = final - value[0]
    if step == 0 or moved * step <= 0 or abs(moved) < 0.2 * abs(step):
        raise MeasureError("the output did not follow the step")
    overshoot = max(float(np.max((value - target) / step)), 0.0)
    outside = np.nonzero(np.abs(value - target) > band * abs(step))[0]
    if len(outside) == 0:
        settle = float(time[0])
    elif outside[-1] == len(value) - 1 or time[outside[-1] + 1] > time[-1] * (1 - tail):
        settle = float(time[-1])
    else:
        # Interpolate the return into the band, so that the figure hardly follows the time step
        last = outside[-1]
        before, after = np.abs(value[last:last + 2] - target) - band * abs(step)
        share = before / (before - after)
        settle = float(time[last] + share * (time[last + 1] - time[last]))
    return overshoot, settle, (target - final) / step


# ----------------------------------------------------------------------------
# DC transfer
# ----------------------------------------------------------------------------

def static_compression(vin, out, center, levels):
    """Small-signal slope G0 at center, and the static compression 1 - (out(v) - out(0)) / (G0 v) at
    each input level v about center. G0 is the central difference over the sweep's own spacing."""
    vin, out = _checked(vin, out)
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the input must rise through the sweep")
    spacing = float(np.median(np.diff(vin)))
    reach = max([abs(level) for level in levels] + [spacing])
    if center - reach < vin[0] - 1e-3 * spacing or center + reach > vin[-1] + 1e-3 * spacing:
        raise MeasureError(f"the sweep does not reach {1e3 * reach:g} mV either side of {center:g} V")
    if any(level == 0 for level in levels):
        raise MeasureError("compression has no value at the centre")
    slope = (np.interp(center + spacing, vin, out) - np.interp(center - spacing, vin, out)) / (2 * spacing)
    if slope <= 0:
        raise MeasureError("the output does not follow the input")
    zero = np.interp(center, vin, out)
    return float(slope), [float(1 - (np.interp(center + level, vin, out) - zero) / (slope * level)) for level in levels]
