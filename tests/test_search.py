# ----------------------------------------------------------------------------
# test_search.py    Trim code choice
# ----------------------------------------------------------------------------

import pytest

from penlow import fixture
from penlow.search import Landing, candidates, choose, code_number


def test_nearest_f0_wins_in_either_order():
    near = Landing((4, 4), 10.1e6, 0.05, 0.0, 24.0)
    far = Landing((3, 3), 10.7e6, 0.05, 0.0, 24.0)
    assert choose([near, far]).code == (4, 4)
    assert choose([far, near]).code == (4, 4)


def test_below_and_above_target_compare_by_distance():
    low = Landing((5, 5), 9.7e6, 0.0, 0.0, 24.0)
    high = Landing((4, 4), 10.2e6, 0.0, 0.0, 24.0)
    assert choose([low, high]).code == (4, 4)
    assert choose([high, low]).code == (4, 4)


def test_binding_margins_pull_opposite_ways():
    # Near f0 with 0.4 dB: margins 0.9 and 0.2. Off 3% with 0.1 dB: 0.4 and 0.8. The second has more.
    near_peaked = Landing((4, 7), 10.05e6, 0.4, 0.0, 24.0)
    off_flat = Landing((4, 4), 10.3e6, 0.1, 0.0, 24.0)
    assert choose([near_peaked, off_flat]).code == (4, 4)
    assert choose([off_flat, near_peaked]).code == (4, 4)


def test_binding_margins_pull_the_other_way():
    # Off 4.5% and flat: margins 0.1 and 1.0. Near f0 with 0.3 dB: 0.96 and 0.4. The peaked one wins.
    off_flat = Landing((5, 5), 9.55e6, 0.0, 0.0, 24.0)
    near_peaked = Landing((4, 6), 9.98e6, 0.3, 0.0, 24.0)
    assert choose([off_flat, near_peaked]).code == (4, 6)
    assert choose([near_peaked, off_flat]).code == (4, 6)


def test_stretch_peaking_decides_only_a_tie():
    # Both hold a margin of 0.4: the one under 0.2 dB wins
    peaked = Landing((2, 4), 10.0e6, 0.3, 0.0, 24.0)
    flat = Landing((3, 3), 10.3e6, 0.1, 0.0, 24.0)
    assert choose([peaked, flat]).code == (3, 3)
    assert choose([flat, peaked]).code == (3, 3)


def test_stretch_peaking_never_outweighs_a_binding_margin():
    # 0.25 dB at 10.05 MHz holds 0.5, 0.15 dB at 9.7 MHz only 0.4
    stretch_miss = Landing((3, 5), 10.05e6, 0.25, 0.0, 24.0)
    stretch_met = Landing((4, 4), 9.7e6, 0.15, 0.0, 24.0)
    assert choose([stretch_miss, stretch_met]).code == (3, 5)
    assert choose([stretch_met, stretch_miss]).code == (3, 5)


def test_attenuation_margin_counts_with_the_others():
    # On target with 21 dB at 40 MHz holds 0.24; 2% off with 24 dB holds 0.6
    on_target = Landing((3, 1), 10.0e6, 0.0, 0.0, 21.0)
    steep = Landing((3, 3), 10.2e6, 0.0, 0.0, 24.0)
    assert choose([on_target, steep]).code == (3, 3)
    assert choose([steep, on_target]).code == (3, 3)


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


def test_target_moves_the_choice_in_either_order():
    # 9.9 MHz is nearer 10 MHz and 10.25 MHz nearer 10.2 MHz, with equal peaking and attenuation
    low = (9.9e6, 0.0, 0.0, 24.0)
    high = (10.25e6, 0.0, 0.0, 24.0)
    for target, expected in ((10e6, (5, 5)), (10.2e6, (4, 4))):
        pair = [Landing((5, 5), *low, target), Landing((4, 4), *high, target)]
        assert choose(pair).code == expected
        assert choose(pair[::-1]).code == expected
