# ----------------------------------------------------------------------------
# test_absorb.py    Parasitic absorption on a core with known parasitics
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from penlow import absorb

CASES = Path(__file__).parent / "cases"
CORE = CASES / "absorb_core.spice"
OTA = CASES / "absorb_ota.spice"
FIGURES = CASES / "absorb_figures.txt"


def result():
    wires = absorb.node_parasitics(CORE, "penlow_core", ["n1", "out"])
    arrays = absorb.arrays_on(CORE, "penlow_core", ["n1", "out"])
    return wires, absorb.absorb(absorb.read_figures(FIGURES), wires, absorb.resistor(OTA), arrays, base=10e-15, share=0.68)


def test_wire_loads_per_node():
    wires, _ = result()
    assert wires["n1"] == pytest.approx(37e-15)
    assert wires["out"] == pytest.approx(42e-15)


def test_arrays_per_node():
    assert absorb.arrays_on(CORE, "penlow_core", ["n1", "out"]) == {"n1": 2, "out": 1}


def test_fixed_capacitors():
    # n1: 0.68 * 4 pF - (2 * 30 + 20 + 37 + 2 * 10) fF; out: 0.68 * 2 pF - (2 * 30 + 2 * 20 + 42 + 10 + 1000) fF
    _, found = result()
    assert found["c1_fixed"] == pytest.approx(2583e-15)
    assert found["c2_fixed"] == pytest.approx(208e-15)


def test_damping_gm_weights_node1_loss_by_c2_over_c1():
    # 180 - (2 + 2) - (2 + 2) * 2 pF / 4 pF = 174 uS; the weight inverted gives 168, left out 176
    _, found = result()
    assert found["gd"] == pytest.approx(174e-6)


def test_damping_resistor_uses_split_tail_factor():
    # R grows by 2 (1/174u - 1/180u) = 383.1 ohm, 1.4736 um of 1 um wide rppd at 260 ohm/sq
    _, found = result()
    assert found["ldeg_gd"] == pytest.approx(11.4736e-6, rel=1e-4)


def test_square_side_holds_the_capacitance():
    side = absorb.cmim(218e-15)
    assert 1.5e-3 * side * side + 40e-12 * 4 * side == pytest.approx(218e-15)


def test_missing_netlist_fails_clearly(tmp_path, capsys):
    assert absorb.main([str(tmp_path / "none.spice"), str(FIGURES), "--cells", str(OTA)]) == 2
    assert "not found" in capsys.readouterr().err


def test_garbled_figures_fail(tmp_path):
    broken = tmp_path / "figures.txt"
    broken.write_text("gm_us = 180\ngo_us = two\n")
    with pytest.raises(absorb.AbsorbError):
        absorb.read_figures(broken)
    broken.write_text("gm_us = 180\ngo_us = 2\n")
    with pytest.raises(absorb.AbsorbError, match="lacks"):
        absorb.read_figures(broken)


def test_parasitics_over_target_fail():
    with pytest.raises(absorb.AbsorbError):
        absorb.cmim(-1e-15)


def test_command_prints_the_results(capsys):
    # Design shares a = 0.74, r = 0.095: out holds 1480 fF at code 000, less 1152.24 fF of load and parasitics
    assert absorb.main([str(CORE), str(FIGURES), "--cells", str(OTA)]) == 0
    printed = capsys.readouterr().out
    assert "c2_fixed_ff  = 327.76" in printed
    assert "unit_ff      = 190.00" in printed
    assert "gd_us        = 174.00" in printed


def test_resistor_size_from_the_cell():
    assert absorb.resistor(OTA) == (pytest.approx(1e-6), pytest.approx(10e-6))
