# ----------------------------------------------------------------------------
# records.py    Long model records: HD3, IM3 and output spectrum
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import bench, fixture, hd3, measure, model, ngspice, search

# Settling as in the hd3 row's window, so that the model and the transistor point compare alike. The
# off trim units' floating plates drift for microseconds after the tone starts, which moves HD3 by
# about 0.05 dB between 1 us and 8 us of settling.
SETTLE = 2e-6
STEP = 0.5e-9
WINDOW = 2e-6               # least window of a single tone
LEAST_PERIODS = 4
FIT_RANGE_V = 0.1           # ota_char fits the cubic over +/-100 mV

# HD3 grids: amplitude at the row's 2 MHz, frequency at the row's 100 mV
AMPLITUDES = [0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3]
FREQUENCIES = [0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6, 8e6]

# Two tones 200 kHz apart about 2 and 5 MHz, equal amplitudes, coherent over 10 us
SPACING = 100e3
PAIRS = [(19, 21), (49, 51)]         # tones in multiples of SPACING
PAIR_LEVELS = [0.025, 0.05, 0.1]     # each tone, peak
INTERCEPT_LEVEL = 0.05

# Output spectrum as the 40 MS/s ADC samples it: 103 periods in 2048 samples, coprime so that
# every harmonic folds onto a bin of its own
RATE = 40e6
SAMPLES = 2048
CYCLES = 103
SPECTRUM_PEAK_V = 0.1
HARMONICS = range(2, 10)         # below half the rate


# ----------------------------------------------------------------------------
# Spectral figures
# ----------------------------------------------------------------------------

def folded(index, count):
    """Bin where a frequency of index bins lands after sampling count points per record."""
    if count < 2 or index < 0:
        raise measure.MeasureError(f"bin {index} of {count} samples has no place in the spectrum")
    index %= count
    return min(index, count - index)


def _amplitudes(spectrum, *bins):
    amplitude = np.abs(np.asarray(spectrum))
    if amplitude.ndim != 1 or not np.all(np.isfinite(amplitude)):
        raise measure.MeasureError("the spectrum is not one finite row")
    for index in bins:
        if not 0 < index < len(amplitude):
            raise measure.MeasureError(f"bin {index} lies outside the spectrum's {len(amplitude)} bins")
    return amplitude


def im3_dbc(spectrum, low, high):
    """Third-order products of two tones at bins low < high, each against the tone beside it
    (2 low - high against low, 2 high - low against high). Returns the worse, the lower and the upper."""
    if not 0 < low < high:
        raise measure.MeasureError(f"tones at bins {low} and {high} are not in rising order")
    amplitude = _amplitudes(spectrum, low, high, 2 * low - high, 2 * high - low)
    products = amplitude[[2 * low - high, 2 * high - low]]
    tones = amplitude[[low, high]]
    if np.any(tones <= 0) or np.any(products <= 0):
        raise measure.MeasureError("a tone or a product is missing from the spectrum")
    lower, upper = (float(value) for value in 20 * np.log10(products / tones))
    return max(lower, upper), lower, upper


def sfdr_db(spectrum, tone):
    """Tone against the largest other bin above DC, in dB, and that bin."""
    amplitude = _amplitudes(spectrum, tone)
    others = amplitude.copy()
    others[[0, tone]] = 0
    spur = int(np.argmax(others))
    if amplitude[tone] <= 0 or others[spur] <= 0:
        raise measure.MeasureError("no tone, or nothing beside it, in the spectrum")
    return float(20 * np.log10(amplitude[tone] / others[spur])), spur


def largest_other_dbc(spectrum, tone, count, orders=range(1, 20)):
    """Largest bin that is neither DC nor a harmonic of the tone (folded over count samples), against
    the tone, in dB. It bounds what a record resolves."""
    amplitude = _amplitudes(spectrum, tone)
    others = amplitude.copy()
    others[0] = 0
    for order in orders:
        place = folded(order * tone, count)
        if place < len(others):
            others[place] = 0
    if amplitude[tone] <= 0 or not np.any(others > 0):
        raise measure.MeasureError("no tone, or nothing beside its harmonics, in the spectrum")
    return float(20 * np.log10(np.max(others) / amplitude[tone]))


def intercept(level, im3):
    """Third-order intercept, in the unit of level, from one tone level and its IM3 in dBc.
    The products rise 2 dB for each dB of the tones, so they meet the tones 1/2 |IM3| above."""
    if not (level > 0 and math.isfinite(im3) and im3 < 0):
        raise measure.MeasureError(f"no intercept from {level:g} with IM3 of {im3:g} dBc")
    return level * 10 ** (-im3 / 40)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_tones(environment, code, design, name, tones, stop, step=STEP):
    """Model biquad driven by one or two tones (peak volts, Hz) in series through the 200 ohm
    source. Returns time and output."""
    if not 1 <= len(tones) <= 2:
        raise ValueError("one or two tones")
    sine = [f"dc 0 sin(0 {volts:g} {hertz:.9g})" for volts, hertz in tones]
    body = [f"vsecond second cm {sine[1]}"] if len(sine) == 2 else []
    body += [".control", "set num_threads=1", "save v(out)", f"tran {step:g} {stop:g} 0 {step:g}",
             f"wrdata {name}.txt v(out)", ".endc"]
    deck = fixture.deck(environment, "\n".join(body), code=code, signal=sine[0], title=f"penlow record {name}",
                        signal_return="second" if len(sine) == 2 else "cm", **design)
    ngspice.run(deck, environment["SIGNOFF_DIR"], name)
    return ngspice.read_real(f"{environment['SIGNOFF_DIR']}/{name}.txt")


def single_tone(environment, code, design, volts, hertz):
    """Fundamental (V) and HD3 (dBc) of one model tone, over whole periods after settling."""
    period = 1 / hertz
    periods = max(LEAST_PERIODS, math.ceil(WINDOW / period))
    start = math.ceil(SETTLE / period) * period
    step = min(STEP, period / 512)
    time, out = model_tones(environment, code, design, f"tone_{round(hertz / 1e3)}k_{round(volts * 1e3)}m",
                            [(volts, hertz)], start + periods * period, step)
    fundamental = measure.harmonic_amplitude(time, out, start, period, periods, 1)
    return fundamental, measure.hd3_dbc(time, out, start, hertz, periods)


def two_tone(environment, code, design, pair, volts):
    period = 1 / SPACING
    count = round(period / STEP)
    time, out = model_tones(environment, code, design, f"pair_{pair[0]}_{pair[1]}_{round(volts * 1e3)}m",
                            [(volts, index * SPACING) for index in pair], SETTLE + period)
    spectrum = measure.coherent_spectrum(time, out, SETTLE, period, 1, points_per_period=count)
    return im3_dbc(spectrum, *pair)


def sampled_spectrum(environment, code, design):
    """Output sampled at 40 MS/s over one coherent record: amplitudes of bins 0 to SAMPLES / 2."""
    record = SAMPLES / RATE
    time, out = model_tones(environment, code, design, "spectrum", [(SPECTRUM_PEAK_V, CYCLES * RATE / SAMPLES)],
                            SETTLE + record)
    return np.abs(measure.coherent_spectrum(time, out, SETTLE, record, 1, points_per_period=SAMPLES))


def write_table(path, header, rows):
    np.savetxt(path, np.asarray(rows, dtype=float), fmt="%.6g", header=" ".join(header))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    environment = ngspice.environment()
    folder = environment["SIGNOFF_DIR"]
    chosen, _, _, guess = search.search(environment)
    code = chosen.code
    _, design = model.design(environment)
    frequency, response = search.ladder(environment, [code], [], name="model", **design)[code]
    modelled = search.landing(code, frequency, response)
    figures = {"code": search.code_number(code), "f0_mhz": chosen.f0 / 1e6, "model_f0_mhz": modelled.f0 / 1e6,
               "model_f0_err_pct": model.f0_error_pct(modelled.f0, chosen.f0)}

    # HD3 against amplitude and frequency
    points = {}
    for volts in AMPLITUDES:
        points[volts, hd3.TONE_HZ] = single_tone(environment, code, design, volts, hd3.TONE_HZ)
    for hertz in FREQUENCIES:
        if (hd3.PEAK_V, hertz) not in points:
            points[hd3.PEAK_V, hertz] = single_tone(environment, code, design, hd3.PEAK_V, hertz)
    write_table(f"{folder}/hd3_amplitude.txt", ["amplitude_mv", "fundamental_mv", "hd3_dbc"],
                [(1e3 * volts, 1e3 * points[volts, hd3.TONE_HZ][0], points[volts, hd3.TONE_HZ][1]) for volts in AMPLITUDES])
    rows = []
    for hertz in FREQUENCIES:
        fall = measure.gain_at(frequency, response, 3 * hertz) - measure.gain_at(frequency, response, hertz)
        rows.append((hertz / 1e3, 1e3 * points[hd3.PEAK_V, hertz][0], points[hd3.PEAK_V, hertz][1], fall))
    write_table(f"{folder}/hd3_frequency.txt", ["frequency_khz", "fundamental_mv", "hd3_dbc", "gain_3f_db"], rows)
    for (volts, hertz), (_, value) in points.items():
        figures[f"hd3_{round(hertz / 1e3)}khz_{round(volts * 1e3)}mv_dbc"] = value

    # Two-tone IM3
    rows = []
    for pair in PAIRS:
        for volts in PAIR_LEVELS:
            worst, lower, upper = two_tone(environment, code, design, pair, volts)
            rows.append((pair[0] * SPACING / 1e3, pair[1] * SPACING / 1e3, 1e3 * volts, lower, upper))
            centre = round(sum(pair) * SPACING / 2e6)
            figures[f"im3_{centre}mhz_{round(volts * 1e3)}mv_dbc"] = worst
            if volts == INTERCEPT_LEVEL:
                figures[f"iip3_{centre}mhz_mv"] = 1e3 * intercept(volts, worst)
    write_table(f"{folder}/im3.txt", ["low_khz", "high_khz", "level_mv", "lower_dbc", "upper_dbc"], rows)

    # Output spectrum at 40 MS/s
    amplitude = sampled_spectrum(environment, code, design)
    level = 20 * np.log10(np.maximum(amplitude, 1e-30) / amplitude[CYCLES])
    write_table(f"{folder}/spectrum.txt", ["frequency_khz", "level_dbc"],
                np.column_stack([np.arange(len(level)) * RATE / SAMPLES / 1e3, level]))
    sfdr, spur = sfdr_db(amplitude, CYCLES)
    figures["spectrum_tone_khz"] = CYCLES * RATE / SAMPLES / 1e3
    figures["spectrum_tone_mv"] = 1e3 * amplitude[CYCLES]
    figures["sfdr_db"] = sfdr
    figures["sfdr_spur_khz"] = spur * RATE / SAMPLES / 1e3
    figures["spectrum_other_max_dbc"] = largest_other_dbc(amplitude, CYCLES, SAMPLES)
    for order in HARMONICS:
        figures[f"spectrum_h{order}_dbc"] = float(level[folded(order * CYCLES, SAMPLES)])

    # The row's point on the extracted core, at the same code
    time, out, _ = hd3.transient(environment, code, guess, name="transistors")
    figures["hd3_transistors_dbc"] = measure.hd3_dbc(time, out, hd3.START, hd3.TONE_HZ, hd3.PERIODS)
    figures["hd3_model_dbc"] = points[hd3.PEAK_V, hd3.TONE_HZ][1]
    figures["hd3_model_error_db"] = figures["hd3_model_dbc"] - figures["hd3_transistors_dbc"]
    return figures


if __name__ == "__main__":
    bench.entry("records", main)
