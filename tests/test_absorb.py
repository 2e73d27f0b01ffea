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


# ----------------------------------------------------------------------------
# Damping gm
# ----------------------------------------------------------------------------
# Mid-code totals of the design shares: C1 = 1.025 x 4 pF, C2 = 1.025 x 2 pF

C1, C2 = 4.1e-12, 2.05e-12


def test_ideal_core_needs_damping_equal_to_g():
    assert absorb.damping(180e-6, 0, C1, C2, 0, 0) == pytest.approx(180e-6, rel=1e-6)


def test_output_loss_comes_off_the_damping():
    # With C1 = 2 C2, Q^2 = 2 (g^2 + gd' G1) / (2 gd' + G1)^2 gives gd' = gd + G2 = sqrt(g^2 - G1^2 / 4):
    # G2 comes off whole, while G1 enters a0 and a1 alike and cancels to first order
    assert absorb.damping(180e-6, 0, C1, C2, 0, 4e-6) * 1e6 == pytest.approx(176.0, abs=1e-6)
    assert absorb.damping(180e-6, 0, C1, C2, 4e-6, 0) * 1e6 == pytest.approx((180 ** 2 - 4) ** 0.5, abs=1e-6)


def test_delay_term_of_the_integrator_loop():
    # tau g^2 off C2 and 2 tau g^2 off the damping give, without losses,
    # gd = (tau g^2 + g sqrt(2 C1 C2 - 3 tau^2 g^2)) / C1 = 185.99 uS for 800 ps.
    # One tau g^2 in the loop term would give 179.9 uS, three 192.1.
    g, tau = 180e-6, 800e-12
    expected = (tau * g * g + g * (2 * C1 * C2 - 3 * tau * tau * g * g) ** 0.5) / C1
    assert expected * 1e6 == pytest.approx(185.99, abs=0.01)
    found = absorb.damping(g, tau, C1, C2, 0, 0)
    assert found == pytest.approx(expected, rel=1e-6)
    assert absorb.quality(found, g, tau, C1, C2, 0, 0) == pytest.approx(2 ** -0.5, rel=1e-9)


def test_delay_raises_damping_and_shortens_resistor():
    figures = absorb.read_figures(FIGURES)
    wires = absorb.node_parasitics(CORE, "penlow_core", ["n1", "out"])
    without = absorb.absorb({**figures, "tau_ps": 0}, wires, absorb.resistor(OTA), base=10e-15, share=0.68)
    with_delay = absorb.absorb(figures, wires, absorb.resistor(OTA), base=10e-15, share=0.68)
    assert with_delay["gd"] > without["gd"]
    assert with_delay["ldeg_gd"] < without["ldeg_gd"]


def test_no_damping_for_a_huge_delay_fails():
    with pytest.raises(absorb.AbsorbError):
        absorb.damping(180e-6, 20e-9, C1, C2, 0, 0)


def test_damping_resistor_uses_split_tail_factor():
    # R grows by 2 (1/gd - 1/180u) over the default 10 um of 1 um wide rppd at 260 ohm/sq
    _, found = result()
    expected = 10e-6 + 2 * (1 / found["gd"] - 1 / 180e-6) * 1e-6 / 260
    assert found["ldeg_gd"] == pytest.approx(expected, rel=1e-9)
    assert found["gd"] < 180e-6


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
    # Design shares a = 0.73, r = 0.09: out holds 1460 fF at code 000, less 1172.6 fF of load and
    # parasitics (2 x 30 + 2 x 20 + 42 + 30.6 + 1000)
    assert absorb.main([str(CORE), str(FIGURES), "--cells", str(OTA)]) == 0
    printed = capsys.readouterr().out
    assert "c2_fixed_ff  = 287.40" in printed
    assert "unit_ff      = 180.00" in printed
    assert "gd_us        = 178.48" in printed


def test_resistor_size_from_the_cell():
    assert absorb.resistor(OTA) == (pytest.approx(1e-6), pytest.approx(10e-6))


# ----------------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------------

EXTRACTED = CASES / "absorb_extracted.spice"


def test_extracted_node_capacitance_by_flat_names():
    wires = absorb.node_parasitics(EXTRACTED, "penlow_core", ["n1", "out"])
    assert wires["n1"] == pytest.approx(24.5e-15)
    assert wires["out"] == pytest.approx(30.5e-15)


def test_extracted_core_takes_its_arrays_from_the_schematic(tmp_path, capsys):
    assert absorb.main([str(EXTRACTED), str(FIGURES), "--cells", str(OTA)]) == 2
    assert "no trim_array" in capsys.readouterr().err
    assert absorb.main([str(EXTRACTED), str(FIGURES), "--cells", str(OTA), "--schematic", str(CORE)]) == 0
    printed = capsys.readouterr().out
    assert "wire_n1_ff   = 24.50" in printed
    assert "arrays_n1    = 2" in printed


def test_delay_comes_from_the_drawn_ota(tmp_path, capsys):
    drawn = tmp_path / "drawn.txt"
    drawn.write_text(FIGURES.read_text().replace("tau_ps = 300", "tau_ps = 900"))
    assert absorb.main([str(CORE), str(FIGURES), "--cells", str(OTA), "--delay", str(drawn)]) == 0
    assert "tau_ps       = 900.0" in capsys.readouterr().out
    drawn.write_text("gm_us = 180\n")
    assert absorb.main([str(CORE), str(FIGURES), "--cells", str(OTA), "--delay", str(drawn)]) == 2


# ----------------------------------------------------------------------------
# g1 as two OTAs in parallel
# ----------------------------------------------------------------------------

CORE2 = CASES / "absorb_core2.spice"


def test_integrator_count_from_the_netlist():
    assert absorb.integrators_in(CORE, "penlow_core") == 1
    assert absorb.integrators_in(CORE2, "penlow_core") == 2


def test_two_integrators_double_c1_and_its_parasitics():
    # n1: 0.68 * 8 pF - (2 * 30 + 2 * 20 + 37 + 4 * 10) fF; out: 0.68 * 2 pF - (3 * 30 + 2 * 20 + 42 + 10 + 1000) fF
    wires = absorb.node_parasitics(CORE2, "penlow_core", ["n1", "out"])
    arrays = absorb.arrays_on(CORE2, "penlow_core", ["n1", "out"])
    assert arrays == {"n1": 4, "out": 1}
    found = absorb.absorb(absorb.read_figures(FIGURES), wires, absorb.resistor(OTA), arrays, base=10e-15, share=0.68,
                          integrators=2)
    assert found["c1_fixed"] == pytest.approx(5263e-15)
    assert found["c2_fixed"] == pytest.approx(178e-15)
    assert found["unit"] == pytest.approx(180e-15)


def test_doubled_integrator_and_c1_keep_the_damping():
    # k g^2 in the loop and k C1 cancel without losses, delay included; one k alone would not
    g, tau = 180e-6, 800e-12
    single = absorb.damping(g, tau, C1, C2, 0, 0)
    assert absorb.damping(g, tau, 2 * C1, C2, 0, 0, integrators=2) == pytest.approx(single, rel=1e-9)
    assert absorb.damping(g, tau, 2 * C1, C2, 0, 0) != pytest.approx(single, rel=1e-3)
    assert absorb.damping(g, tau, C1, C2, 0, 0, integrators=2) != pytest.approx(single, rel=1e-3)


def test_command_counts_the_integrators(capsys):
    assert absorb.main([str(CORE2), str(FIGURES), "--cells", str(OTA)]) == 0
    printed = capsys.readouterr().out
    assert "g1_otas      = 2" in printed
    assert "arrays_n1    = 4" in printed


def test_core_without_g1_fails(tmp_path, capsys):
    lonely = tmp_path / "core.spice"
    lonely.write_text(CORE.read_text().replace("xg1 n1   vref out vbn vdd vss ota\n", ""))
    assert absorb.main([str(lonely), str(FIGURES), "--cells", str(OTA)]) == 2
    assert "no OTA from n1 to out" in capsys.readouterr().err
    with pytest.raises(absorb.AbsorbError):
        absorb.absorb(absorb.read_figures(FIGURES), {"n1": 0, "out": 0}, absorb.resistor(OTA), integrators=0)
