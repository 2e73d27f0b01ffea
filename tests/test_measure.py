# ----------------------------------------------------------------------------
# test_measure.py    Measurement functions on signals with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from penlow import measure


def biquad(frequency, f0=10e6, q=0.7071, gain=1.0):
    s = 2j * np.pi * frequency / (2 * np.pi * f0)
    return gain / (s * s + s / q + 1)


FREQUENCY = np.logspace(4, np.log10(200e6), 216)


# ----------------------------------------------------------------------------
# AC figures
# ----------------------------------------------------------------------------

def test_f3db_of_butterworth_is_f0():
    assert measure.f3db(FREQUENCY, biquad(FREQUENCY)) == pytest.approx(10e6, rel=2e-3)


def test_f3db_tells_a_factor_of_two():
    assert measure.f3db(FREQUENCY, biquad(FREQUENCY, f0=5e6)) == pytest.approx(5e6, rel=2e-3)


def test_f3db_of_first_order_pole():
    response = 1 / (1 + 1j * FREQUENCY / 3e6)
    assert measure.f3db(FREQUENCY, response) == pytest.approx(3e6, rel=2e-3)


def test_f3db_follows_dc_gain():
    assert measure.f3db(FREQUENCY, biquad(FREQUENCY, gain=0.5)) == pytest.approx(10e6, rel=2e-3)


def test_peaking_of_q_one():
    # |H| peaks at Q / sqrt(1 - 1/(4 Q^2)) = 1.1547 for Q = 1, so 1.249 dB
    assert measure.peaking_db(FREQUENCY, biquad(FREQUENCY, q=1.0)) == pytest.approx(1.249, abs=0.01)


def test_peaking_of_butterworth_is_zero():
    assert measure.peaking_db(FREQUENCY, biquad(FREQUENCY)) == pytest.approx(0, abs=1e-3)


def test_gain_at_40mhz():
    # Butterworth: 10 log10(1 + (f/f0)^4) = 24.1 dB down at 4 f0
    assert measure.gain_at(FREQUENCY, biquad(FREQUENCY), 40e6) == pytest.approx(-24.10, abs=0.02)


def test_biquad_fit_of_butterworth():
    f0, q = measure.biquad_fit(FREQUENCY, biquad(FREQUENCY, gain=0.9), 20e6)
    assert f0 == pytest.approx(10e6, rel=1e-6)
    assert q == pytest.approx(0.7071, rel=1e-6)


def test_biquad_fit_tells_a_factor_of_two_and_q():
    f0, q = measure.biquad_fit(FREQUENCY, biquad(FREQUENCY, f0=5e6, q=1.0), 10e6)
    assert f0 == pytest.approx(5e6, rel=1e-6)
    assert q == pytest.approx(1.0, rel=1e-6)


def test_biquad_fit_ignores_far_poles_and_delay():
    # Two poles at 400 MHz and 1 ns of delay move Q by under 0.1%
    response = biquad(FREQUENCY) / (1 + 1j * FREQUENCY / 400e6) ** 2 * np.exp(-2j * np.pi * FREQUENCY * 1e-9)
    assert measure.biquad_fit(FREQUENCY, response, 15e6)[1] == pytest.approx(0.7071, rel=1e-3)


@pytest.mark.parametrize("shape", ["highpass", "first order", "flat", "rising"])
def test_biquad_fit_refuses_what_is_no_lowpass_biquad(shape):
    s = 1j * FREQUENCY / 10e6
    response = {"highpass": s * s / (s * s + s / 0.7071 + 1), "first order": 1 / (1 + s),
                "flat": 0.5 + 0 * s, "rising": 1 + s}[shape]
    with pytest.raises(measure.MeasureError):
        measure.biquad_fit(FREQUENCY, response, 20e6)


def test_biquad_fit_refuses_too_few_points():
    with pytest.raises(measure.MeasureError):
        measure.biquad_fit(FREQUENCY, biquad(FREQUENCY), 2e4)


def test_gain_outside_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQUENCY, biquad(FREQUENCY), 1e9)


def test_f3db_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQUENCY[:20], biquad(FREQUENCY[:20]))


def test_garbled_input_fails():
    broken = biquad(FREQUENCY)
    broken[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQUENCY, broken)
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(FREQUENCY[::-1], biquad(FREQUENCY[::-1]))
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQUENCY[:100], biquad(FREQUENCY))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_white_noise_integral():
    frequency = np.logspace(3, np.log10(21e6), 300)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * np.sqrt(20e6 - 1e3)
    assert measure.integrated_noise(frequency, density, 1e3, 20e6) == pytest.approx(expected, rel=1e-3)


def test_noise_band_limits_matter():
    frequency = np.logspace(3, np.log10(21e6), 300)
    density = np.full_like(frequency, 10e-9)
    half = measure.integrated_noise(frequency, density, 1e3, 10e6)
    assert half == pytest.approx(10e-9 * np.sqrt(10e6 - 1e3), rel=1e-3)


def test_flicker_noise_integral():
    # S = K / f integrates to K ln(f2 / f1)
    frequency = np.logspace(3, np.log10(21e6), 400)
    density = np.sqrt(1e-12 / frequency)
    expected = np.sqrt(1e-12 * np.log(20e6 / 1e3))
    assert measure.integrated_noise(frequency, density, 1e3, 20e6) == pytest.approx(expected, rel=2e-3)


def test_noise_band_outside_sweep_fails():
    frequency = np.logspace(3, np.log10(19.9e6), 300)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, np.full_like(frequency, 1e-9), 1e3, 20e6)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def tone(time, third=0.0, phase=0.0):
    omega = 2 * np.pi * 2e6
    return 0.7 + 0.1 * np.sin(omega * time) + third * np.sin(3 * omega * time + phase)


def test_hd3_of_known_tone():
    time = np.linspace(0, 4e-6, 8001)
    value = tone(time, third=0.1 * 10 ** (-40 / 20), phase=0.3)
    assert measure.hd3_dbc(time, value, 2e-6, 2e6, 4) == pytest.approx(-40.0, abs=0.05)


def test_hd3_tells_a_factor_of_two():
    time = np.linspace(0, 4e-6, 8001)
    value = tone(time, third=0.2 * 10 ** (-40 / 20))
    assert measure.hd3_dbc(time, value, 2e-6, 2e6, 4) == pytest.approx(-33.98, abs=0.05)


def test_hd3_on_uneven_time_steps():
    generator = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 4e-6], generator.uniform(0, 4e-6, 12000)]))
    value = tone(time, third=0.1 * 10 ** (-50 / 20))
    assert measure.hd3_dbc(time, value, 2e-6, 2e6, 4) == pytest.approx(-50.0, abs=0.3)


def test_amplitude_of_two_tones():
    time = np.linspace(0, 2e-6, 40001)
    value = 0.05 * np.sin(2 * np.pi * 2e6 * time) + 0.005 * np.cos(2 * np.pi * 40e6 * time)
    spectrum = measure.coherent_spectrum(time, value, 1e-6, 0.5e-6, 2, points_per_period=2048)
    assert abs(spectrum[2]) == pytest.approx(0.05, rel=1e-3)
    assert abs(spectrum[40]) == pytest.approx(0.005, rel=1e-2)


def test_window_outside_run_fails():
    time = np.linspace(0, 4e-6, 8001)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, tone(time), 3e-6, 2e6, 4)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_of_exponential():
    # 1 - exp(-t / tau) enters 2% at tau ln(50)
    time = np.linspace(0, 30e-6, 30001)
    value = 20e-6 * (1 - np.exp(-time / 1e-6))
    assert measure.settle_time(time, value) == pytest.approx(np.log(50) * 1e-6, rel=1e-2)


def test_settle_of_undershoot_then_overshoot():
    time = np.linspace(0, 30e-6, 30001)
    value = 20e-6 * (1 + 0.1 * np.exp(-time / 2e-6) * np.cos(2 * np.pi * time / 1e-6))
    settled = measure.settle_time(time, value)
    late = time > settled + 1e-8
    assert np.all(np.abs(value[late] / 20e-6 - 1) <= 0.02)
    assert np.abs(value[time < settled][-1] / 20e-6 - 1) > 0.019


def test_dead_start_gets_run_length():
    time = np.linspace(0, 30e-6, 3001)
    value = np.full_like(time, 2e-9)
    assert measure.settle_time(time, value) == pytest.approx(30e-6)


def test_start_held_at_pull_up_current_is_dead():
    time = np.linspace(0, 30e-6, 3001)
    value = np.full_like(time, 2e-6)
    assert measure.settle_time(time, value, floor=5e-6) == pytest.approx(30e-6)
    assert measure.settle_time(time, value, floor=1e-6) == pytest.approx(0)


def test_settle_of_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.array([0.0, 1.0]), np.array([1.0, 1.0]))


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def butterworth_step(time, f0=10e6, size=1.0, gain=1.0):
    zeta, w0 = 2 ** -0.5, 2 * np.pi * f0
    wd = w0 * np.sqrt(1 - zeta * zeta)
    shape = 1 - np.exp(-zeta * w0 * time) * (np.cos(wd * time) + zeta / np.sqrt(1 - zeta * zeta) * np.sin(wd * time))
    return 0.7 + gain * size * shape


STEP_TIME = np.linspace(0, 1e-6, 40001)


def step_of(value, step):
    """Step figures of a waveform that starts at 0.7 V, against the ideal step of gain 1."""
    return measure.step_figures(STEP_TIME, value, step, 0.7 + step)


def test_butterworth_overshoot_and_settling():
    # Overshoot exp(-pi) = 4.32%; the envelope exp(-w0 t / sqrt 2) sqrt 2 falls to 1% after 118.5 ns,
    # and the last crossing out of the band lies a little before that
    overshoot, settle, compression = step_of(butterworth_step(STEP_TIME), 1.0)
    assert overshoot == pytest.approx(np.exp(-np.pi), abs=1e-4)
    assert 90e-9 < settle < 118.5e-9
    assert compression == pytest.approx(0, abs=1e-4)


def test_step_settling_tells_a_factor_of_two_and_sign():
    _, fast, _ = step_of(butterworth_step(STEP_TIME, size=0.1), 0.1)
    _, slow, _ = step_of(butterworth_step(STEP_TIME, f0=5e6, size=0.1), 0.1)
    overshoot, falling, _ = step_of(butterworth_step(STEP_TIME, size=-0.1), -0.1)
    assert slow == pytest.approx(2 * fast, rel=1e-3)
    assert falling == pytest.approx(fast, rel=1e-6)
    assert overshoot == pytest.approx(np.exp(-np.pi), abs=1e-4)


def test_step_short_of_the_ideal_counts():
    # A part that settles 10% short never enters the 1% band about the ideal level, so it gets the
    # window's length; against its own gain it settles as the ideal part does
    short = butterworth_step(STEP_TIME, size=0.1, gain=0.9)
    overshoot, settle, compression = step_of(short, 0.1)
    assert settle == pytest.approx(STEP_TIME[-1])
    assert compression == pytest.approx(0.1, abs=1e-4)
    assert overshoot == 0
    own = measure.step_figures(STEP_TIME, short, 0.09, 0.79)
    assert own[0] == pytest.approx(np.exp(-np.pi), abs=1e-4)
    assert own[1] < 118.5e-9
    assert own[2] == pytest.approx(0, abs=1e-4)


def test_step_past_the_ideal_reads_negative_compression():
    _, _, rising = step_of(butterworth_step(STEP_TIME, size=0.1, gain=1.05), 0.1)
    _, _, falling = step_of(butterworth_step(STEP_TIME, size=-0.1, gain=1.05), -0.1)
    assert rising == pytest.approx(-0.05, abs=1e-4)
    assert falling == pytest.approx(-0.05, abs=1e-4)


def test_step_that_never_comes_fails_and_ringing_never_settles():
    with pytest.raises(measure.MeasureError):
        step_of(0.7 + 0 * STEP_TIME, 0.1)
    with pytest.raises(measure.MeasureError):
        step_of(butterworth_step(STEP_TIME, size=-0.1), 0.1)
    ringing = 0.7 + 0.1 * (1 - np.exp(-STEP_TIME / 10e-9)) + 0.005 * np.sin(2 * np.pi * 10e6 * STEP_TIME)
    assert step_of(ringing, 0.1)[1] == pytest.approx(STEP_TIME[-1])
