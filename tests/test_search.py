# ----------------------------------------------------------------------------
# test_search.py    Trim code choice
# ----------------------------------------------------------------------------

import pytest

from penlow import fixture
from penlow.search import Landing, candidates, choose, code_number


def test_nearest_f0_wins_in_either_order():
    near = Landing((4, 4), 10.1e6, 0.05, 0.0)
    far = Landing((3, 3), 10.7e6, 0.05, 0.0)
    assert choose([near, far]).code == (4, 4)
    assert choose([far, near]).code == (4, 4)


def test_below_and_above_target_compare_by_distance():
    low = Landing((5, 5), 9.7e6, 0.0, 0.0)
    high = Landing((4, 4), 10.2e6, 0.0, 0.0)
    assert choose([low, high]).code == (4, 4)
    assert choose([high, low]).code == (4, 4)


def test_peaking_over_two_tenths_is_refused_when_another_lands():
    peaked = Landing((2, 4), 10.0e6, 0.3, 0.0)
    flat = Landing((3, 3), 10.3e6, 0.1, 0.0)
    assert choose([peaked, flat]).code == (3, 3)
    assert choose([flat, peaked]).code == (3, 3)


def test_second_tier_only_when_first_misses_four_percent():
    # A part 19% slow whose first-tier codes land 4.7% off: the wider spread and 0.4 dB peaking win
    first = Landing((1, 3), 10.48e6, 0.21, 0.0)
    ok = Landing((2, 2), 9.53e6, 0.1, 0.0)
    wide = Landing((1, 4), 10.30e6, 0.35, 0.0)
    assert choose([first, ok, wide]).code == (1, 4)
    assert choose([wide, ok, first]).code == (1, 4)


def test_second_tier_ignored_when_first_lands():
    first = Landing((4, 4), 10.3e6, 0.1, 0.0)
    wide = Landing((4, 7), 10.0e6, 0.3, 0.0)
    assert choose([first, wide]).code == (4, 4)
    assert choose([wide, first]).code == (4, 4)


def test_candidates_hold_spread_of_three():
    codes = candidates()
    assert len(codes) == 44
    assert (0, 3) in codes and (0, 4) not in codes and (7, 4) in codes


def test_code_pins_are_binary_lsb_first():
    pins = fixture.levels((6, 1), 1.2)
    assert [pins[f"t1_{bit}"] for bit in range(3)] == [0, 1.2, 1.2]
    assert [pins[f"t2_{bit}"] for bit in range(3)] == [1.2, 0, 0]
    assert code_number((6, 1)) == 61


def test_no_landing_fails():
    with pytest.raises(ValueError):
        choose([])
    with pytest.raises(ValueError):
        fixture.levels((8, 0), 1.2)
