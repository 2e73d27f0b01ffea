# ----------------------------------------------------------------------------
# test_step.py    Steps of either sign, figures per sign and the worse
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from penlow import measure, step

REST_LEVEL = 0.7
GAIN = 0.99


def shape(time, f0):
    """Unit step response of a Butterworth lowpass."""
    w0, zeta = 2 * np.pi * f0, 1 / np.sqrt(2)
    wd = w0 * np.sqrt(1 - zeta * zeta)
    inside = np.clip(time, 0, None)
    value = 1 - np.exp(-zeta * w0 * inside) * (np.cos(wd * inside) + zeta / np.sqrt(1 - zeta * zeta) * np.sin(wd * inside))
    return np.where(time > 0, value, 0.0)


def output(short=None, f0=None):
    """The output over the whole run: each edge moves from the level before it toward its own settled
    level, rest plus GAIN times the input, less short[(size, sign)] of that move."""
    short, f0 = short or {}, f0 or {}
    _, stop = step.source()
    time = np.linspace(0, stop, round(stop / 0.25e-9) + 1)
    value = np.full_like(time, REST_LEVEL)
    before = REST_LEVEL
    for edge in step.edges():
        key = (edge.size, edge.sign)
        settled = REST_LEVEL + GAIN * edge.level * (1 - short.get(key, 0.0))
        after = time >= edge.start
        value[after] = before + (settled - before) * shape(time[after] - edge.start, f0.get(key, 10e6))
        before = settled
    return time, value


def figures(short=None, f0=None):
    return step.step_figures(step.step_table(*output(short, f0), GAIN, REST_LEVEL))


def test_source_steps_up_and_back_then_down_and_back():
    points, stop = step.source()
    levels = [level for _, level in points[2::2]]
    assert levels == [0.1, 0.0, -0.1, 0.0, 0.2, 0.0, -0.2, 0.0]
    assert all(after[0] - before[0] == pytest.approx(step.EDGE) for before, after in zip(points[1::2], points[2::2]))
    assert [edge.sign for edge in step.edges()] == ["up", "up", "down", "down"] * 2
    assert stop == pytest.approx(step.REST + sum(4 * step.HOLD[size] for size in step.STEPS))


def test_hold_reads_a_step_that_never_settles_past_each_limit():
    # The last tenth of each window is its settled level, so a settling time there reads the window
    limits = {0.1: 150e-9, 0.2: 400e-9}
    assert all(0.9 * step.HOLD[size] > limits[size] for size in step.STEPS)


def test_ideal_steps_read_the_butterworth_figures():
    found = figures()
    for size in ("100m", "200m"):
        for sign in ("up", "down"):
            assert found[f"overshoot_{size}_{sign}_pct"] == pytest.approx(100 * np.exp(-np.pi), abs=0.01)
            assert 90 < found[f"settle_{size}_{sign}_ns"] < 118.5
            assert found[f"compression_{size}_{sign}_pct"] == pytest.approx(0, abs=0.01)


def test_slower_sign_sets_the_settling_in_either_order():
    downward = figures(f0={(0.1, "down"): 5e6})
    assert downward["settle_100m_down_ns"] == pytest.approx(2 * downward["settle_100m_up_ns"], rel=0.01)
    assert downward["settle_100m_ns"] == downward["settle_100m_down_ns"]
    upward = figures(f0={(0.1, "up"): 5e6})
    assert upward["settle_100m_up_ns"] == pytest.approx(2 * upward["settle_100m_down_ns"], rel=0.01)
    assert upward["settle_100m_ns"] == upward["settle_100m_up_ns"]
    assert upward["settle_200m_ns"] == pytest.approx(downward["settle_200m_ns"], rel=1e-6)


def test_compression_per_sign_and_the_larger_magnitude_with_its_sign():
    found = figures(short={(0.1, "up"): 0.005, (0.1, "down"): -0.02, (0.2, "up"): 0.04, (0.2, "down"): 0.01})
    assert found["compression_100m_up_pct"] == pytest.approx(0.5, abs=0.01)
    assert found["compression_100m_down_pct"] == pytest.approx(-2.0, abs=0.01)
    assert found["compression_100m_pct"] == pytest.approx(-2.0, abs=0.01)
    assert found["compression_200m_up_pct"] == pytest.approx(4.0, abs=0.01)
    assert found["compression_200m_down_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["compression_200m_pct"] == pytest.approx(4.0, abs=0.01)
    swapped = figures(short={(0.1, "up"): -0.02, (0.1, "down"): 0.005})
    assert swapped["compression_100m_up_pct"] == pytest.approx(-2.0, abs=0.01)
    assert swapped["compression_100m_pct"] == pytest.approx(-2.0, abs=0.01)


def test_short_sign_never_settles_and_overshoot_takes_the_larger():
    found = figures(short={(0.2, "down"): 0.02})
    assert found["settle_200m_down_ns"] == pytest.approx(1e9 * step.HOLD[0.2])
    assert found["settle_200m_ns"] == pytest.approx(1e9 * step.HOLD[0.2])
    assert found["settle_200m_up_ns"] < 118.5
    ringing = figures(f0={(0.1, "up"): 10e6})
    assert ringing["overshoot_100m_pct"] == pytest.approx(max(ringing["overshoot_100m_up_pct"], ringing["overshoot_100m_down_pct"]))


def test_output_that_does_not_follow_fails():
    time, value = output()
    with pytest.raises(measure.MeasureError):
        step.step_table(time, np.full_like(time, REST_LEVEL), GAIN, REST_LEVEL)
    with pytest.raises(measure.MeasureError):
        step.step_table(time, 2 * REST_LEVEL - value, GAIN, REST_LEVEL)
    short = time < step.edges()[-1].start
    with pytest.raises(measure.MeasureError):
        step.step_table(time[short], value[short], GAIN, REST_LEVEL)
