# ----------------------------------------------------------------------------
# test_extracted.py    Which core a run simulated
# ----------------------------------------------------------------------------

import pytest

from penlow import extracted

DRAWN = "* penlow_core, extracted by Magic\n.subckt penlow_core vin vref out\n.ends\n"
SCHEMATIC = "* The cells of bench trim\n.subckt penlow_core vin vref out\nxg0 a b n1 ota\n.ends\n"
BIAS = ".subckt bias vbn vdd vss\n.ends\n"


def run(folder, bench, point, text):
    path = folder / "spec" / bench / point / "cells.spice"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_first_definition_decides(tmp_path):
    run(tmp_path, "trim", "tt", DRAWN + SCHEMATIC + BIAS)
    run(tmp_path, "trim", "slow", DRAWN + BIAS)
    run(tmp_path, "ota_char", "tt", BIAS)
    assert extracted.survey(tmp_path) == {"trim": {"extracted": 2}, "ota_char": {"no core": 1}}
    assert extracted.main([str(tmp_path)]) == 0


def test_one_schematic_run_fails(tmp_path):
    run(tmp_path, "trim", "tt", DRAWN + BIAS)
    run(tmp_path, "trim", "fast", SCHEMATIC + DRAWN + BIAS)
    assert extracted.main([str(tmp_path)]) == 1


def test_no_extracted_run_fails(tmp_path):
    run(tmp_path, "ota_char", "tt", BIAS)
    assert extracted.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.survey(tmp_path / "penlow")
    assert extracted.main([str(tmp_path / "penlow")]) == 1
