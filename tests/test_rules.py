# ----------------------------------------------------------------------------
# test_rules.py    LU.b and wide-metal space on small GDS cases
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from penlow import rules


def write(path, shapes):
    """A one-cell GDS of (layer, box in um) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def violations(path):
    return rules.check(path)[1]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie_and_n_area(distance):
    tie = [(rules.ACTIV, (0, 0, 1, 1)), (rules.PSD, (-0.2, -0.2, 1.2, 1.2))]
    return tie + [(rules.ACTIV, (1 + distance, 0, 3 + distance, 1))]


def test_n_area_25um_from_a_tie_fails(tmp_path):
    found = violations(write(tmp_path / "far.gds", tie_and_n_area(25)))
    assert [rule for rule, _ in found] == ["LU.b"]


def test_n_area_15um_from_a_tie_passes(tmp_path):
    assert violations(write(tmp_path / "near.gds", tie_and_n_area(15))) == []


def test_part_of_a_long_n_area_beyond_reach_fails(tmp_path):
    # Starts 5 um from the tie and runs 30 um: its far end is out of reach
    shapes = tie_and_n_area(5)[:2] + [(rules.ACTIV, (6, 0, 36, 1))]
    assert [rule for rule, _ in violations(write(tmp_path / "long.gds", shapes))] == ["LU.b"]


def test_n_area_inside_a_well_needs_no_tie(tmp_path):
    shapes = [(rules.ACTIV, (30, 0, 32, 1)), (rules.NWELL, (29, -1, 33, 2))]
    assert violations(write(tmp_path / "well.gds", shapes)) == []


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = [(rules.ACTIV, (0, 0, 1, 1)), (rules.PSD, (-0.2, -0.2, 1.2, 1.2)), (rules.NWELL, (-1, -1, 2, 2)),
              (rules.ACTIV, (5, 0, 7, 1))]
    assert [rule for rule, _ in violations(write(tmp_path / "welltie.gds", shapes))] == ["LU.b"]


# ----------------------------------------------------------------------------
# Wide-metal space
# ----------------------------------------------------------------------------

def two_lines(layer, width, gap, run, other=None):
    other = width if other is None else other
    return [(layer, (0, 0, run, width)), (layer, (0, width + gap, run, width + gap + other))]


@pytest.mark.parametrize("layer, width, gap", [((8, 0), 1.0, 0.20), ((10, 0), 0.5, 0.22), ((67, 0), 0.5, 0.22)])
def test_wide_lines_too_close_fail(tmp_path, layer, width, gap):
    found = violations(write(tmp_path / "close.gds", two_lines(layer, width, gap, 5)))
    assert len(found) == 1 and "space" in found[0][0]


@pytest.mark.parametrize("layer, width, gap", [((8, 0), 1.0, 0.22), ((10, 0), 0.5, 0.24), ((67, 0), 0.5, 0.24)])
def test_wide_lines_at_their_space_pass(tmp_path, layer, width, gap):
    assert violations(write(tmp_path / "legal.gds", two_lines(layer, width, gap, 5))) == []


def test_narrow_lines_keep_the_plain_space(tmp_path):
    # Both 0.3 um on Metal1: not wider than 0.3, so 0.2 um is no wide-line fault here
    assert violations(write(tmp_path / "narrow.gds", two_lines((8, 0), 0.3, 0.2, 5))) == []


def test_one_wide_line_is_enough(tmp_path):
    found = violations(write(tmp_path / "mixed.gds", two_lines((10, 0), 0.5, 0.2, 5, other=0.2)))
    assert len(found) == 1


def test_short_run_passes(tmp_path):
    assert violations(write(tmp_path / "short.gds", two_lines((8, 0), 1.0, 0.2, 0.8))) == []


def test_very_wide_lines_need_six_tenths(tmp_path):
    assert len(violations(write(tmp_path / "huge.gds", two_lines((30, 0), 12, 0.5, 12)))) == 1
    assert violations(write(tmp_path / "huge_ok.gds", two_lines((30, 0), 12, 0.6, 12))) == []


def test_top_metal2_needs_five_microns(tmp_path):
    assert len(violations(write(tmp_path / "top.gds", two_lines((134, 0), 6, 4, 60)))) == 1
    assert violations(write(tmp_path / "top_ok.gds", two_lines((134, 0), 6, 5, 60))) == []
    assert violations(write(tmp_path / "top_short.gds", two_lines((134, 0), 6, 4, 40))) == []


# ----------------------------------------------------------------------------
# Inputs that can't be checked
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a stream file")
    with pytest.raises(rules.RuleError):
        rules.check(broken)


def test_command_fails_on_a_violation_and_passes_a_clean_file(tmp_path):
    assert rules.main([str(write(tmp_path / "far.gds", tie_and_n_area(25)))]) == 1
    assert rules.main([str(write(tmp_path / "near.gds", tie_and_n_area(15)))]) == 0
