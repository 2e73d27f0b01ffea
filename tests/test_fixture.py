# ----------------------------------------------------------------------------
# test_fixture.py    OTA instances read from the core netlist
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from penlow import fixture, headroom, ngspice, step

CASES = Path(__file__).parent / "cases"
FOUR = CASES / "core_four.spice"
FIVE = CASES / "core_five.spice"


def test_four_instances_with_their_cells_and_nets():
    found = fixture.ota_instances(FOUR)
    assert list(found) == ["xg0", "xg1", "xg2", "xgd"]
    assert found["xgd"].cell == "ota_gd"
    assert found["xg2"].ports == {"inp": "vref", "inn": "out", "out": "n1", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}


def test_fifth_instance_on_a_continued_line():
    found = fixture.ota_instances(FIVE)
    assert list(found) == ["xg0", "xg1", "xg1b", "xg2", "xgd"]
    assert found["xg1b"].cell == "ota"
    assert found["xg1b"].ports == found["xg1"].ports
    assert found["xgd"].ports["out"] == "out"


def test_core_without_ota_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no instance"):
        fixture.ota_instances(CASES / "core_none.spice")
    with pytest.raises(ngspice.SimulationError):
        fixture.ota_instances(tmp_path / "missing.spice")
    with pytest.raises(ngspice.SimulationError):
        fixture.ota_instances(CASES / "model_netlist.spice")


def test_garbled_instances_fail(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text(FOUR.read_text().replace("xg1 n1   vref out vbn vdd vss ota", "xg1 n1 vref out vbn ota"))
    with pytest.raises(ngspice.SimulationError, match="xg1 has 4 port nets"):
        fixture.ota_instances(short)
    twice = tmp_path / "twice.spice"
    twice.write_text(FOUR.read_text().replace("xg2 vref", "xg1 vref"))
    with pytest.raises(ngspice.SimulationError, match="twice"):
        fixture.ota_instances(twice)


def test_otas_follow_the_project_core():
    assert fixture.OTAS == list(fixture.ota_instances(fixture.CORE))
    assert "xg0" in fixture.OTAS
    with pytest.raises(AttributeError):
        fixture.OTHERS


def test_inner_nets_follow_the_cell():
    environment = {"SIGNOFF_NETLIST": str(FIVE)}
    assert fixture.inner(environment, "xg1b", "nt", core=FIVE) == "v(xdut.xcore.xg1b.nt)"
    assert fixture.inner(environment, "xgd", "nt", core=FIVE) == "v(xdut.xcore.xgd.xota.nt)"
    with pytest.raises(ngspice.SimulationError):
        fixture.inner(environment, "xg1b", "nt", core=FOUR)


def test_output_nodes_of_four_and_five():
    assert step.output_nodes(FOUR) == {"xg0": "xdut.xcore.n1", "xg1": "out", "xg2": "xdut.xcore.n1", "xgd": "out"}
    five = step.output_nodes(FIVE)
    assert five["xg1b"] == "out" and five["xg0"] == "xdut.xcore.n1"
    assert headroom.output_stages(headroom.connections(FOUR)) == ["xg1", "xgd"]
    assert headroom.output_stages(headroom.connections(FIVE)) == ["xg1", "xg1b", "xgd"]


def test_core_with_nothing_on_out_fails():
    ports = headroom.connections(FOUR)
    for nets in ports.values():
        nets["out"] = "n1"
    with pytest.raises(ngspice.SimulationError):
        headroom.output_stages(ports)


# ----------------------------------------------------------------------------
# Nets of the unnamed g1 halves
# ----------------------------------------------------------------------------

EXTRACTED = CASES / "extracted_five.spice"


def test_unnamed_halves_found_by_their_place():
    found = fixture.recovered_names(EXTRACTED, FIVE)
    assert sorted(found) == ["xg1", "xg1b"]
    # the half with the lower net names is taken as xg1; its pair device has drain and source swapped
    assert found["xg1"] == {"dp": "net_41_1", "sp": "net_42_2", "vcp": "net_44_4"}
    assert found["xg1b"] == {"dp": "net_51_1", "sp": "net_52_2", "vcp": "net_54_4"}


def test_inner_probe_on_the_extracted_core():
    environment = {"SIGNOFF_NETLIST": str(EXTRACTED)}
    assert fixture.inner(environment, "xg0", "dp", core=FIVE) == "v(xdut.xcore.xg0_dp)"
    assert fixture.inner(environment, "xgd", "sp", core=FIVE) == "v(xdut.xcore.xgd_xota_sp)"
    assert fixture.inner(environment, "xg1b", "vcp", core=FIVE) == "v(xdut.xcore.net_54_4)"
    with pytest.raises(ngspice.SimulationError, match="nt"):
        fixture.inner(environment, "xg1", "nt", core=FIVE)


def test_unlike_halves_fail(tmp_path):
    # one half with a wider tail no longer matches the named OTA
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED.read_text().replace("X33 net_42_2 vbn vss vss sg13_lv_nmos w=4u", "X33 net_42_2 vbn vss vss sg13_lv_nmos w=8u"))
    with pytest.raises(ngspice.SimulationError, match="clusters shaped like"):
        fixture.recovered_names(netlist, FIVE)


def test_miswired_half_fails(tmp_path):
    # the pair device of one half on the wrong input: same devices, other wiring
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED.read_text().replace("X32 net_42_2 n1 net_41_1", "X32 net_42_2 vref net_41_1"))
    with pytest.raises(ngspice.SimulationError, match="net for net"):
        fixture.recovered_names(netlist, FIVE)


def test_fully_named_core_needs_no_recovery(tmp_path):
    netlist = tmp_path / "extracted.spice"
    text = EXTRACTED.read_text()
    for half, base in (("xg1", 4), ("xg1b", 5)):
        for index, net in enumerate(["dp", "sp", "r", "vcp"], 1):
            text = text.replace(f"net_{base}{index}_{index}", f"{half}_{net}")
    netlist.write_text(text)
    assert fixture.recovered_names(netlist, FIVE) == {}
