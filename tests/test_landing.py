# ----------------------------------------------------------------------------
# test_landing.py    Landing model against hand-worked codes
# ----------------------------------------------------------------------------

import math

import pytest

from penlow import landing


def test_equal_words_keep_butterworth():
    # (2, 2) at a = 0.68, r = 0.085 for a part 19% slow: 8.1 MHz / 0.85 = 9.53 MHz, no peaking
    f3db, peaking = landing.response(0.81, (2, 2), 0.68, 0.085)
    assert f3db == pytest.approx(9.53e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_unequal_words_move_f0_and_peaking():
    # (1, 3): w0 = 8.1 MHz / sqrt(0.765 * 0.935), Q = sqrt(0.935 / 1.53) = 0.782, 0.146 dB;
    # 2% more Q gives 0.797 and 0.20 dB
    f3db, peaking = landing.response(0.81, (1, 3), 0.68, 0.085)
    assert f3db == pytest.approx(10.48e6, rel=2e-3)
    assert peaking == pytest.approx(0.146, abs=0.003)
    assert landing.response(0.81, (1, 3), 0.68, 0.085, 0.02)[1] == pytest.approx(0.20, abs=0.005)


def test_swapped_words_lower_q():
    _, peaking = landing.response(0.81, (3, 1), 0.68, 0.085)
    assert peaking == 0.0


def test_butterworth_attenuation_at_four_f0():
    # 10 log10(1 + 4^4) = 24.10 dB; a part twice as fast sees x = 2, 10 log10(9 + 8) = 12.30 dB
    f0 = landing.pole(1.0, (3, 3), 0.68, 0.085)[0] / (2 * math.pi)
    assert landing.attenuation_db(1.0, (3, 3), 0.68, 0.085, frequency=4 * f0) == pytest.approx(24.10, abs=0.01)
    assert landing.attenuation_db(2.0, (3, 3), 0.68, 0.085, frequency=4 * f0) == pytest.approx(12.30, abs=0.01)


def test_nineteen_percent_slow_part_lands_within_four_percent():
    chosen = landing.land(0.81, 0.68, 0.085)
    assert chosen.error < 0.04
    assert chosen.code == (1, 4)


def test_trim_ranges_of_plan_fractions():
    # 3 r / a = 37.5% up; 4 r / (a + 7 r) = 26.7% down
    up, down = landing.ranges(0.68, 0.085)
    assert up == pytest.approx(0.375, abs=1e-3)
    assert down == pytest.approx(0.2667, abs=1e-3)


def test_q_error_plane_follows_the_code():
    # fast: +2.14% at the mid code, 1.67% less for each T1 step and 0.71% more for each T2 step
    error = landing.plane("fast")
    assert error((3, 3)) == pytest.approx(0.0214)
    assert error((0, 3)) == pytest.approx(0.0214 + 3 * 0.0167)
    assert error((3, 5)) == pytest.approx(0.0214 + 2 * 0.0071)
    assert landing.plane("slow", 0.02)((3, 3)) == pytest.approx(-0.0094 + 0.02)


def test_code_dependent_q_error_moves_the_choice():
    # one Q error for every code against a function that gives it only to low T1 codes
    uniform = landing.land(1.2, 0.73, 0.09, 0.08)
    low_only = landing.land(1.2, 0.73, 0.09, lambda code: 0.08 if code[0] < 3 else 0.0)
    assert landing.land(1.2, 0.73, 0.09, lambda code: 0.08) == uniform
    assert low_only.code[0] >= 3
    assert low_only.error <= uniform.error + 1e-12


def test_worst_names_its_case():
    error, scale, label, least = landing.worst(0.73, 0.09)
    assert 0 < error < 0.05
    assert label.split()[0] in landing.Q_PLANES
    assert least > 0
