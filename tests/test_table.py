# ----------------------------------------------------------------------------
# test_table.py    Results table from the sign-off's tables
# ----------------------------------------------------------------------------

import pytest

from penlow import table

VALUES = """row,where,value,unit,netlist
f0,tt,10.37,MHz,schematic
f0,slow,10.23,MHz,schematic
peaking_stretch,tt,0.32,dB,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency | at least 9.5, at most 10.5 | 10.23 | MHz | slow | 10.23 | 10.37 | met on the schematic |
| largest gain above the DC gain | at most 0.2 | 0.32 | dB | tt | 0.32 | 0.32 | missed on the schematic (stretch) |
"""


def folder(tmp_path, values=VALUES, text=TABLE):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "table.md").write_text(text)
    return tmp_path


def test_rows_join_names_and_limits(tmp_path):
    found = table.rows(folder(tmp_path))
    assert [row["name"] for row in found] == ["f0", "peaking_stretch"]
    assert found[0]["limit"] == "at least 9.5, at most 10.5"
    assert found[0]["figures"] == {"tt": (10.37, "MHz"), "slow": (10.23, "MHz")}
    assert found[1]["limit"] == "at most 0.2"


def test_verdict_keeps_met_missed_and_stretch():
    assert table.verdict("met on the schematic") == "met"
    assert table.verdict("missed on the extracted layout") == "missed"
    assert table.verdict("missed on the schematic (stretch)") == "missed (stretch)"


def test_printout_puts_limit_and_verdict_beside_each_figure(tmp_path, capsys):
    assert table.main([str(folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert any(line.split()[:4] == ["f0", "slow", "10.23", "MHz"] and line.endswith("met") for line in lines)
    assert any(line.startswith("peaking_stretch") and line.endswith("missed (stretch)") for line in lines)


def test_row_counts_that_differ_fail(tmp_path):
    with pytest.raises(table.TableError, match="rows"):
        table.rows(folder(tmp_path, values=VALUES + "noise,tt,222,uV,schematic\n"))


def test_units_that_differ_fail(tmp_path):
    with pytest.raises(table.TableError, match="unit"):
        table.rows(folder(tmp_path, values=VALUES.replace("10.23,MHz", "10.23,kHz")))


def test_missing_table_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    with pytest.raises(table.TableError, match="table.md"):
        table.rows(tmp_path)
    assert table.main([str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    with pytest.raises(table.TableError, match="garbled"):
        table.rows(folder(tmp_path, values=VALUES.replace("10.37", "ten")))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.rows(folder(tmp_path, text=TABLE.replace("| Status |", "| Verdict |")))


def test_unmeasured_row_has_no_name(tmp_path):
    text = TABLE + "| model f0 against the transistors | at most 3 |  | % |  |  |  | not measured |\n"
    found = table.rows(folder(tmp_path, text=text))
    assert [row["name"] for row in found] == ["f0", "peaking_stretch", None]
    assert found[2]["figures"] == {} and found[2]["status"] == "not measured"
