# ----------------------------------------------------------------------------
# model.py    Model bench: Verilog-A biquad against the transistors
# ----------------------------------------------------------------------------

import math
import re

from . import absorb, bench, fixture, measure, ngspice, search

MID = (3, 3)
CHARACTERISED = ["ota", "ota_gd"]
COMMON_MODE = 0.7
CARD = {"ota": "penlow_ota_g", "ota_gd": "penlow_ota_d"}
KIT = {"cap_cmim"}

# ota_char's figures and the model parameter each one sets, with its scale
PARAMETERS = {
    "gm_us":  ("gm",  1e-6),
    "gm3":    ("gm3", 1e-6),
    "go_us":  ("go",  1e-6),
    "co_ff":  ("co",  1e-15),
    "ci_ff":  ("ci",  1e-15),
    "tau_ps": ("tau", 1e-12),
}


def figures(text, names=tuple(PARAMETERS)):
    """The 'name = number' lines of a printout. A missing, repeated or non-numeric figure raises."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise measure.MeasureError(f"{name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise measure.MeasureError(f"{name} = {values[0]} is not finite")
    return found


def parameters(printed):
    """Model parameters in SI units from ota_char's printed figures."""
    values = {PARAMETERS[name][0]: value * PARAMETERS[name][1] for name, value in printed.items() if name in PARAMETERS}
    if values.get("gm", 0) <= 0:
        raise measure.MeasureError(f"Gm of {values.get('gm')} S is not positive")
    for name in ("go", "co", "ci", "tau"):
        if values[name] < 0:
            raise measure.MeasureError(f"{name} of {values[name]:g} is negative")
    return values


def card(name, values):
    fields = " ".join(f"{key}={values[key]:.6g}" for key in ("gm", "gm3", "go", "co", "ci", "tau"))
    return f".model {name} penlow_ota {fields} vout={COMMON_MODE}"


# ----------------------------------------------------------------------------
# OTA characterisation
# ----------------------------------------------------------------------------
# The block bench benches/ota_char.sp is run as it stands, on each OTA cell, with
# the sign-off's header in place of its own supply parameter.

def characterise(environment, cell):
    text = (fixture.ROOT / "benches" / "ota_char.sp").read_text()
    lines = text.split("\n")
    title, body = lines[0], lines[1:]
    body = [line for line in body if not re.match(r"(?i)\s*\.param\s+vdd\s*=", line)]
    dut = [index for index, line in enumerate(body) if re.match(r"(?i)xdut\s", line)]
    if len(dut) != 1 or not body[dut[0]].rstrip().endswith(" ota"):
        raise ngspice.SimulationError("benches/ota_char.sp holds no single 'xdut ... ota' line")
    body[dut[0]] = body[dut[0]].rstrip()[:-len("ota")] + cell
    deck = "\n".join([f"{title} ({cell})", f'.include "{environment["SIGNOFF_HEADER"]}"',
                      f'.include "{environment["SIGNOFF_NETLIST"]}"', *body])
    log = ngspice.run(deck, environment["SIGNOFF_DIR"], f"char_{cell}")
    return figures(log, [*PARAMETERS, "idd_ua"])


# ----------------------------------------------------------------------------
# Model biquad
# ----------------------------------------------------------------------------
# The core as designed (spice/penlow_core.spice) with each OTA instance turned into
# the Verilog-A OTA. Its MIMs and trim arrays stay the kit's cells. The OTAs' own
# wiring is in their characterised Co and Ci, and the arrays' in their extraction,
# so only the wiring that the core adds between its cells goes in as capacitance.

def ports(netlist, cell):
    for line in absorb._lines(netlist):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise absorb.AbsorbError(f"{netlist} holds no .subckt {cell}")


def core_wires(netlist, core, nodes=("n1", "out")):
    """Wiring on each node of the core that lies outside its cells: the core's extracted node
    capacitance less what each cell's own extraction holds on the pins that meet the node."""
    wires = absorb.node_parasitics(netlist, "penlow_core", nodes)
    inside = {}
    for line in absorb.subcircuit(core, "penlow_core"):
        words = [word for word in line.split() if "=" not in word]
        cell = words[-1]
        if not words[0].startswith("x") or cell in KIT:
            continue
        if cell not in inside:
            pins = ports(netlist, cell)
            inside[cell] = (pins, absorb.node_parasitics(netlist, cell, pins))
        pins, held = inside[cell]
        for pin, net in zip(pins, words[1:-1]):
            if net in wires:
                wires[net] -= held[pin]
    if negative := [node for node, value in wires.items() if value < 0]:
        raise absorb.AbsorbError(f"the cells hold more wiring than the core on {', '.join(negative)}")
    return wires


def model_core(core, wires, name="penlow_model"):
    lines = [f".subckt {name} vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 en vdd vss"]
    turned = []
    for line in absorb.subcircuit(core, "penlow_core"):
        words = line.split()
        if words[0].startswith("x") and words[-1] in CARD:
            inp, inn, out, vss = words[1], words[2], words[3], words[6]
            lines.append(f"n{words[0][1:]} {inp} {inn} {out} {vss} {CARD[words[-1]]}")
            turned.append(words[0])
        else:
            lines.append(line)
    if sorted(turned) != sorted(fixture.OTAS):
        raise absorb.AbsorbError(f"{core}: OTA instances {turned}, not {fixture.OTAS}")
    for node, value in wires.items():
        lines.append(f"cwire_{node} {node} vss {value:.6g}")
    lines.append(f".ends {name}")
    return lines


def model_cells(environment, characterised):
    """Model cards and the model biquad, for fixture.deck's cells."""
    core = fixture.ROOT / "spice" / "penlow_core.spice"
    try:
        lines = model_core(core, core_wires(environment["SIGNOFF_NETLIST"], core))
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    return [card(CARD[cell], parameters(characterised[cell])) for cell in CHARACTERISED] + lines


def f0_error_pct(model_hz, transistor_hz):
    if not (model_hz > 0 and transistor_hz > 0):
        raise measure.MeasureError(f"f0 of {model_hz:g} Hz (model) or {transistor_hz:g} Hz (transistors) is not positive")
    return 100 * abs(model_hz / transistor_hz - 1)


def design(environment):
    """ota_char on both OTA cells at the run's corner, and the fixture's top and cell lines that put
    the model biquad in place of the transistors."""
    characterised = {cell: characterise(environment, cell) for cell in CHARACTERISED}
    return characterised, {"top": "penlow_model", "cells": model_cells(environment, characterised)}


def main():
    environment = ngspice.environment()
    characterised, modelled = design(environment)

    guess = fixture.operating_point(environment, code=MID)
    transistors = search.landing(MID, *search.ladder(environment, [MID], guess, name="transistors")[MID])
    model = search.landing(MID, *search.ladder(environment, [MID], [], name="model", **modelled)[MID])

    ota, damping = characterised["ota"], characterised["ota_gd"]
    return {
        "f0_mhz": model.f0 / 1e6,
        "f0_transistors_mhz": transistors.f0 / 1e6,
        "f0_err_pct": f0_error_pct(model.f0, transistors.f0),
        "peak_db": model.peak_db,
        "peak_transistors_db": transistors.peak_db,
        "gm_us": ota["gm_us"],
        "gm3": ota["gm3"],
        "go_us": ota["go_us"],
        "co_ff": ota["co_ff"],
        "ci_ff": ota["ci_ff"],
        "tau_ps": ota["tau_ps"],
        "gd_us": damping["gm_us"],
        "gd_tau_ps": damping["tau_ps"],
    }


if __name__ == "__main__":
    bench.entry("model", main)
