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


# ----------------------------------------------------------------------------
# Load columns and tails with the input held at either sign
# ----------------------------------------------------------------------------

COLUMNS = """.subckt ota inp inn out vbn vdd vss ldeg=20u
XMT1 sp vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XMT2 sn vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XM1 dp inp sp vss sg13_lv_nmos w=10u l=0.5u ng=4 m=1
XMP1 xpa dp pa vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=1
XMP1C dp vcp xpa vdd sg13_lv_pmos w=32u l=0.25u ng=8 m=1
XMP2 xpb dn pb vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=1
XMP2C dn vcp xpb vdd sg13_lv_pmos w=32u l=0.25u ng=8 m=1
XMP3 xo dp po vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=1
XMP3C out vcp xo vdd sg13_lv_pmos w=32u l=0.25u ng=8 m=1
XMP4 xf dn pf vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=1
XMP4C nt vcp xf vdd sg13_lv_pmos w=32u l=0.25u ng=8 m=1
XMN1C nt vcn yn1 vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMN1 yn1 nt na vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMN2C out vcn yo vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMN2 yo nt no vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMPB vcp vcp pa2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 m=1
XMTB vcp vbn vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1
.ends
"""


def test_columns_hold_the_load_devices_and_tails_only(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(COLUMNS)
    found = headroom.columns(path)
    assert len(found) == 14
    assert "xm1" not in found and "xmpb" not in found and "xmtb" not in found
    assert found["xmt2"] == ("sg13_lv_nmos", "sn", "vbn", "vss", "vss", "w=8u l=1u ng=4")
    assert found["xmn1"][1:4] == ("yn1", "nt", "na")


def test_columns_without_a_tail_fail(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(COLUMNS.replace("XMT2 ", "XMX2 "))
    with pytest.raises(ngspice.SimulationError, match="xmt2"):
        headroom.columns(path)


def test_least_margin_names_its_device_in_either_order():
    found = {("p200", "xg0", "xmp1"): 0.050, ("p200", "xg1", "xmn2c"): 0.012, ("m200", "xg2", "xmt1"): -0.030,
             ("m200", "xgd", "xmp3c"): 0.024, ("rest", "xg1", "xmp3c"): -0.100}
    assert headroom.least(found, "p200") == (pytest.approx(0.012), ("xg1", "xmn2c"))
    assert headroom.least(found, "m200") == (pytest.approx(-0.030), ("xg2", "xmt1"))
    reversed_order = dict(reversed(list(found.items())))
    assert headroom.least(reversed_order, "p200") == (pytest.approx(0.012), ("xg1", "xmn2c"))
    with pytest.raises(ngspice.SimulationError):
        headroom.least(found, "p100")
