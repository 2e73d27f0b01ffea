# ----------------------------------------------------------------------------
# test_model.py    Model bench measurement code
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from penlow import absorb, measure, model, search

CASES = Path(__file__).parent / "cases"
CORE = CASES / "model_core.spice"
NETLIST = CASES / "model_netlist.spice"

PRINTOUT = """Circuit: penlow ota_char
idd_ua = 133.2
gm_us = 177.89
tau_ps = 841.86
ci_ff = 31.186
go_us = 0.39402
co_ff = 33.421
gm3 = -209.35
"""


# ----------------------------------------------------------------------------
# ota_char figures
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    found = model.figures(PRINTOUT)
    assert found == {"gm_us": 177.89, "gm3": -209.35, "go_us": 0.39402, "co_ff": 33.421, "ci_ff": 31.186, "tau_ps": 841.86}


def test_parameters_in_si_units():
    values = model.parameters(model.figures(PRINTOUT))
    assert values["gm"] == pytest.approx(177.89e-6, rel=1e-9)
    assert values["gm3"] == pytest.approx(-209.35e-6, rel=1e-9)
    assert values["go"] == pytest.approx(0.39402e-6, rel=1e-9)
    assert values["co"] == pytest.approx(33.421e-15, rel=1e-9)
    assert values["ci"] == pytest.approx(31.186e-15, rel=1e-9)
    assert values["tau"] == pytest.approx(841.86e-12, rel=1e-9)


def test_card_carries_each_parameter():
    line = model.card("penlow_ota_g", model.parameters(model.figures(PRINTOUT)))
    assert line.startswith(".model penlow_ota_g penlow_ota ")
    assert "gm=0.00017789 " in line and "tau=8.4186e-10 " in line and "vout=0.7" in line


def test_missing_figure_fails():
    with pytest.raises(measure.MeasureError, match="tau_ps"):
        model.figures(PRINTOUT.replace("tau_ps = 841.86\n", ""))


def test_failed_figure_fails():
    with pytest.raises(measure.MeasureError, match="gm3"):
        model.figures(PRINTOUT.replace("gm3 = -209.35", "gm3 = failed"))


def test_repeated_figure_fails():
    with pytest.raises(measure.MeasureError, match="co_ff"):
        model.figures(PRINTOUT + "co_ff = 40\n")


def test_negative_capacitance_fails():
    with pytest.raises(measure.MeasureError, match="co"):
        model.parameters(model.figures(PRINTOUT.replace("co_ff = 33.421", "co_ff = -33.421")))


# ----------------------------------------------------------------------------
# f0 agreement
# ----------------------------------------------------------------------------

def butterworth(f0):
    frequency = np.logspace(4, np.log10(200e6), 501)
    s = 2j * np.pi * frequency / (2 * np.pi * f0)
    return frequency, 1 / (s * s + np.sqrt(2) * s + 1)


def test_f0_of_known_response():
    assert search.landing(model.MID, *butterworth(10.2e6)).f0 == pytest.approx(10.2e6, rel=1e-3)


def test_error_known_answer():
    assert model.f0_error_pct(10.2e6, 10e6) == pytest.approx(2.0, rel=1e-9)


def test_error_against_transistors_not_model():
    # 10 MHz model against 10.2 MHz transistors is 1.96%, not 2%
    assert model.f0_error_pct(10e6, 10.2e6) == pytest.approx(100 * (1 - 10 / 10.2), rel=1e-9)


def test_error_catches_factor_of_two():
    assert model.f0_error_pct(20e6, 10e6) == pytest.approx(100)
    assert model.f0_error_pct(5e6, 10e6) == pytest.approx(50)


def test_error_of_missing_f0_fails():
    with pytest.raises(measure.MeasureError):
        model.f0_error_pct(float("nan"), 10e6)
    with pytest.raises(measure.MeasureError):
        model.f0_error_pct(10e6, 0)


# ----------------------------------------------------------------------------
# Model biquad
# ----------------------------------------------------------------------------

def test_core_wiring_outside_cells():
    wires = model.core_wires(NETLIST, CORE)
    assert wires["n1"] == pytest.approx(132e-15)
    assert wires["out"] == pytest.approx(90e-15)


def test_cells_with_more_wiring_than_core_fail(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST.read_text().replace("C2 out vss 150f", "C2 out vss 40f"))
    with pytest.raises(absorb.AbsorbError, match="out"):
        model.core_wires(netlist, CORE)


def test_missing_netlist_fails():
    with pytest.raises(absorb.AbsorbError, match="not found"):
        model.core_wires(CASES / "no_such_netlist.spice", CORE)


def test_model_core_turns_each_ota():
    lines = model.model_core(CORE, {"n1": 136e-15, "out": 100e-15})
    assert lines[0].split()[:2] == [".subckt", "penlow_model"]
    assert "ng0 vin vref n1 vss penlow_ota_g" in lines
    assert "ng2 vref out n1 vss penlow_ota_g" in lines
    assert "ng1b n1 vref out vss penlow_ota_g" in lines
    assert "ngd vref out out vss penlow_ota_d" in lines
    assert "xa1b n1 t1_0 t1_1 t1_2 vss trim_array" in lines
    assert "cwire_n1 n1 vss 1.36e-13" in lines
    assert not any(line.endswith(" ota") for line in lines)


def test_model_core_without_an_ota_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(CORE.read_text().replace("xg1 n1   vref out vbn vdd vss ota\n", ""))
    with pytest.raises(absorb.AbsorbError, match="xg1"):
        model.model_core(core, {})
