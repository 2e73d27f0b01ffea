# ----------------------------------------------------------------------------
# test_hd3.py    Windows of the 100 mV and 200 mV tones
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from penlow import hd3, measure


def output(tone, third_dbc, time):
    """The tone through a gain of 1 with a third harmonic, after a start-up transient that has died
    out by the tone's window."""
    omega = 2 * np.pi * hd3.TONE_HZ
    third = tone.peak * 10 ** (third_dbc / 20)
    kick = 0.05 * np.exp(-time / 50e-9) * (time < 0.5e-6)
    return 0.7 + tone.peak * np.sin(omega * time) + third * np.sin(3 * omega * time) + kick


def test_row_tone_window():
    # two periods of 2 MHz to settle, two measured
    assert (hd3.ROW.peak, hd3.START, hd3.STOP) == (0.1, pytest.approx(1e-6), pytest.approx(2e-6))
    assert hd3.STEP == pytest.approx(1e-9)


@pytest.mark.parametrize("level", [-30.0, -45.0])
def test_large_tone_reads_its_third_harmonic(level):
    tone = hd3.LARGE
    assert tone.peak == 0.2
    time = np.linspace(0, tone.stop, 16001)
    value = output(tone, level, time)
    assert measure.hd3_dbc(time, value, tone.start, hd3.TONE_HZ, tone.periods) == pytest.approx(level, abs=0.05)


def test_large_tone_tells_a_factor_of_two():
    tone = hd3.LARGE
    time = np.linspace(0, tone.stop, 16001)
    doubled = output(tone, -30.0 + 20 * np.log10(2), time)
    assert measure.hd3_dbc(time, doubled, tone.start, hd3.TONE_HZ, tone.periods) == pytest.approx(-23.98, abs=0.05)


def test_large_tone_window_must_lie_inside_the_run():
    tone = hd3.LARGE
    time = np.linspace(0, 0.9 * tone.stop, 8001)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, output(tone, -30.0, time), tone.start, hd3.TONE_HZ, tone.periods)
