# ----------------------------------------------------------------------------
# test_powerdown.py    Power-down current and wake-up measures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from penlow import measure, powerdown

TIME = np.linspace(0, 5e-6, 5001)


def waking(out_delay, current_delay, level=0.7, current=0.44e-3):
    """out and supply current that each rise from their off state with a 20 ns time constant after
    their own delay from en."""
    def rise(delay):
        shifted = np.clip(TIME - powerdown.WAKE - delay, 0, None)
        return np.where(TIME > powerdown.WAKE + delay, 1 - np.exp(-shifted / 20e-9), 0.0)
    return level * rise(out_delay), 5e-9 + current * rise(current_delay)


def test_off_current_is_the_mean_before_en():
    out, supply = waking(0.3e-6, 0.2e-6)
    assert powerdown.off_current(TIME, supply) == pytest.approx(5e-9, rel=1e-6)


def test_wake_takes_the_later_of_out_and_current_in_either_order():
    # 1% of a 20 ns exponential is 92 ns, 2% is 78 ns
    late_out = powerdown.wake_time(TIME, *waking(0.6e-6, 0.2e-6))
    late_current = powerdown.wake_time(TIME, *waking(0.2e-6, 0.6e-6))
    assert late_out == pytest.approx(0.6e-6 + 20e-9 * np.log(100), abs=2e-9)
    assert late_current == pytest.approx(0.6e-6 + 20e-9 * np.log(50), abs=2e-9)


def test_wake_tells_a_factor_of_two():
    once = powerdown.wake_time(TIME, *waking(0.4e-6, 0.0))
    twice = powerdown.wake_time(TIME, *waking(0.8e-6 + 20e-9 * np.log(100), 0.0))
    assert twice == pytest.approx(2 * once, rel=1e-2)


def test_filter_that_never_wakes_gets_the_run_length():
    dead = np.full_like(TIME, 5e-9)
    out = np.full_like(TIME, 0.35)
    assert powerdown.wake_time(TIME, out, dead) == pytest.approx(TIME[-1] - powerdown.WAKE)


def test_run_that_stops_before_en_fails():
    short = TIME[TIME < 0.4e-6]
    with pytest.raises(measure.MeasureError):
        powerdown.off_current(short, np.zeros_like(short))
    with pytest.raises(measure.MeasureError):
        powerdown.wake_time(short, np.zeros_like(short), np.zeros_like(short))
