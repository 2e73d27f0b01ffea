# ----------------------------------------------------------------------------
# test_headroom.py    Cascode saturation margin
# ----------------------------------------------------------------------------

import pytest

from penlow import headroom, ngspice

OTA = """.subckt ota inp inn out vbn vdd vss ldeg=20u
XMP3 xo dp po vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=1
XMP3C out vcp xo vdd sg13_lv_pmos w=32u l=0.25u ng=8 m=1
XMN2C out vcn yo vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMPB vcp vcp pa2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 m=1
.ends
"""

CORE = """.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss
xg0 vin  vref n1  vbn vdd vss ota
xg1 n1   vref out vbn vdd vss ota
xg2 vref out  n1  vbn vdd vss ota
xgd vref out  out vbn vdd vss ota_gd
.ends
"""


def test_cascodes_are_found_with_their_nets_and_sizes(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(OTA)
    found = headroom.cascodes(path)
    assert sorted(found) == ["xmn2c", "xmp3c"]
    assert found["xmp3c"] == ("sg13_lv_pmos", "out", "vcp", "xo", "vdd", "w=32u l=0.25u ng=8")


def test_ota_without_mp3c_fails(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(OTA.replace("XMP3C", "XMP9"))
    with pytest.raises(ngspice.SimulationError):
        headroom.cascodes(path)
    with pytest.raises(ngspice.SimulationError):
        headroom.cascodes(tmp_path / "missing.spice")


def test_port_nets_follow_the_core_to_the_top(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    ports = headroom.connections(path)
    values = {"out": 0.75, "xdut.xcore.n1": 0.70, "xdut.vbn": 0.45, "vdd": 1.14}
    environment = {"SIGNOFF_NETLIST": str(path)}
    assert headroom.voltage(values, environment, ports["xg1"], "xg1", "out") == 0.75
    assert headroom.voltage(values, environment, ports["xg1"], "xg1", "inp") == 0.70
    assert headroom.voltage(values, environment, ports["xg2"], "xg2", "out") == 0.70
    assert headroom.voltage(values, environment, ports["xg1"], "xg1", "vbn") == 0.45
    assert headroom.voltage(values, environment, ports["xg1"], "xg1", "vss") == 0.0
    with pytest.raises(ngspice.SimulationError):
        headroom.voltage(values, environment, ports["xg1"], "xg1", "vref")


def test_margin_is_vds_less_saturation_voltage_for_either_sign():
    probes = ["@n.xr0.nsg13_lv_pmos[vds]", "@n.xr0.nsg13_lv_pmos[vdss]",
              "@n.xr1.nsg13_lv_nmos[vds]", "@n.xr1.nsg13_lv_nmos[vdss]"]
    values = {probes[0]: -0.25, probes[1]: 0.16, probes[2]: 0.15, probes[3]: 0.12}
    assert headroom.margins(values, probes, 2) == pytest.approx([0.09, 0.03])
    doubled = {probes[0]: -0.34, probes[1]: 0.16, probes[2]: 0.15, probes[3]: 0.12}
    assert headroom.margins(doubled, probes, 2)[0] == pytest.approx(2 * 0.09)


def test_replica_without_its_figures_fails():
    probes = ["@n.xr0.nsg13_lv_pmos[vds]", "@n.xr0.nsg13_lv_pmos[vdss]"]
    with pytest.raises(ngspice.SimulationError):
        headroom.margins({probes[0]: -0.25}, probes, 1)
