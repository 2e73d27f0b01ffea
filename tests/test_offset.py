# ----------------------------------------------------------------------------
# test_offset.py    Output offset measure
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from penlow import ngspice, offset

TIME = np.linspace(0, 5e-6, 2501)


def test_offset_is_out_minus_vin_in_the_window():
    vin = np.full_like(TIME, 0.7)
    out = 0.7 + np.where(TIME < 3e-6, 0.3, -0.0061)
    assert offset.offset_mv(TIME, out, vin) == pytest.approx(-6.1, abs=1e-9)
    assert offset.offset_mv(TIME, vin, out) == pytest.approx(6.1, abs=1e-9)


def test_offset_tells_a_factor_of_two():
    vin = np.full_like(TIME, 0.7)
    assert offset.offset_mv(TIME, vin + 0.004, vin) == pytest.approx(2 * offset.offset_mv(TIME, vin + 0.002, vin))


def test_run_that_stops_short_of_the_window_fails():
    short = TIME[TIME < 3.9e-6]
    with pytest.raises(ngspice.SimulationError):
        offset.offset_mv(short, np.full_like(short, 0.7), np.full_like(short, 0.7))
