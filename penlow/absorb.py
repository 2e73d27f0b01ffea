# ----------------------------------------------------------------------------
# absorb.py    Parasitic absorption: fixed MIMs and damping gm
# ----------------------------------------------------------------------------
"""Corrected fixed capacitors and damping transconductance of the Penlow core.

    C1,fixed = a C1,nom - C1,par     C1,par = Co(g0) + Co(g2) + k Ci(g1) + wire(n1) + arrays(000)
    C2,fixed = a C2,nom - C2,par     C2,par = k Co(g1) + Co(gd) + Ci(gd) + Ci(g2) + wire(out) + array(000) + load

g1 is k OTAs in parallel, each of Gm g, and C1,nom is k times 4 pF, so f0, Q and the DC gain
stay those of k = 1 while n1 moves 1/k as far as out.

a C,nom is the node's capacitance with its trim arrays at code 000, so the mid code 011 adds 3 r C,nom.
array(000) is what an array still holds with every switch off, its switches' drains in series
with the units.

Each OTA is g exp(-s tau). To first order in tau the damping OTA, a delayed resistor, takes tau gd
off C2, and the loop of g1 and g2 takes 2 tau k g^2 off the damping. With G1 = Go(g0) + Go(g2) and
G2 = k Go(g1) + Go(gd), the denominator of H(s) is

    a2 = C1 (C2 - tau gd)
    a1 = (gd + G2) C1 + G1 (C2 - tau gd) - 2 tau k g^2
    a0 = k g^2 + (gd + G2) G1

and gd is solved for Q = sqrt(a0 a2) / a1 = 1/sqrt(2) with both nodes at the mid code. Without the
delay, and with C1 = 2 C2, this is gd = sqrt(g^2 - G1^2/4) - G2. The split-tail OTA has 1/Gm = 1/gm + R/2, so the damping
OTA's resistor grows by 2 (1/gd - 1/g) over the others', and its length by that over the rppd's
resistance per metre.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from scipy.optimize import brentq

SHEET_OHMS = 260.0          # rppd at typical
CMIM_AREA = 1.5e-3          # F/m2
CMIM_EDGE = 40e-12          # F/m
NOMINAL = {"n1": 4e-12, "out": 2e-12}
LOAD = 1e-12                # ADC sampling capacitor on out
FIXED_SHARE = 0.73          # a, from the landing table
UNIT_SHARE = 0.09           # r, one trim unit of the out node
# A drawn trim_array at code 000 held 43.7 fF at tt with 11.2 um units (layout/trim_array_cap.sp on
# its extraction), of which 13.1 fF is top-plate wiring that the core's extraction counts as wire. The
# rest sits behind the units, on the bottom plates and the switches' drains; the 10.9 um units take
# about 1 fF of it off, which is left in.
ARRAY_BASE = 30.6e-15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class AbsorbError(ValueError):
    pass


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)\w*", word.strip("{}'\"").lower())
    if not match:
        raise AbsorbError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1)


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise AbsorbError(f"netlist {path} not found")
    text = path.read_text().replace("\n+", " ")
    return [line.split("$")[0].split(";")[0].strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


def subcircuit(path, name):
    """Element lines of one .subckt, in lower case."""
    inside, found = False, []
    for line in _lines(path):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1] == name
        elif words[0].startswith(".ends"):
            if inside:
                return found
            inside = False
        elif inside:
            found.append(line.lower())
    raise AbsorbError(f"{path} holds no complete .subckt {name}")


def _values(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def node_parasitics(path, cell, nodes):
    """Capacitance that wires put on each node: cparasitic wire loads (schematic) and plain C elements
    (extraction). Designed cap_cmim devices are left out, since they are the values being set."""
    found = dict.fromkeys(nodes, 0.0)
    for line in subcircuit(path, cell):
        words = re.sub(r"\s*=\s*", "=", line).split()
        plain = [word for word in words if "=" not in word]
        if words[0].startswith("c") and len(plain) >= 4:
            value = number(plain[3])
            ends = plain[1:3]
        elif words[0].startswith("x") and plain[-1] == "cparasitic":
            value = number(_values(words)["c"])
            ends = plain[1:3]
        else:
            continue
        for node in ends:
            if node in found:
                found[node] += value
    return found


def resistor(path):
    """Width of the OTA's degeneration resistor (the rppd of length ldeg), and the default ldeg."""
    widths = [number(_values(line.split())["w"]) for line in subcircuit(path, "ota")
              if " rppd " in f" {line} " and _values(line.split()).get("l", "").strip("{}' ") == "ldeg"]
    if len(widths) != 1:
        raise AbsorbError(f"expected one rppd of length ldeg in the OTA, found {len(widths)}")
    head = [line for line in _lines(path) if re.match(r"(?i)\.subckt\s+ota\s", line)]
    length = _values(re.sub(r"\s*=\s*", "=", head[0]).split()).get("ldeg") if head else None
    if length is None:
        raise AbsorbError(f"{path}: .subckt ota has no default ldeg")
    return widths[0], number(length)


def read_figures(path):
    """The OTA figures among the 'name = number' lines of a bench's printout or log."""
    path = Path(path)
    if not path.is_file():
        raise AbsorbError(f"bench figures {path} not found")
    needed = ["gm_us", "go_us", "co_ff", "ci_ff", "tau_ps"]
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text()):
        if name.lower() not in needed:
            continue
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            raise AbsorbError(f"{path}: {name} = {value} is not a number") from None
    if missing := [name for name in needed if name not in figures or not math.isfinite(figures[name])]:
        raise AbsorbError(f"{path} lacks {', '.join(missing)}")
    return figures


def cmim(capacitance):
    """Side of a square cap_cmim of that capacitance, in metres."""
    if capacitance <= 0:
        raise AbsorbError(f"the parasitics already exceed the target ({capacitance * 1e15:.1f} fF left)")
    edge = CMIM_EDGE * 4 / (2 * CMIM_AREA)
    return -edge + math.sqrt(edge * edge + capacitance / CMIM_AREA)


def arrays_on(path, cell, nodes):
    """How many trim_array instances hang on each node."""
    found = dict.fromkeys(nodes, 0)
    for line in subcircuit(path, cell):
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] == "trim_array" and words[1] in found:
            found[words[1]] += 1
    return found


def integrators_in(path, cell):
    """How many OTA instances make up g1: inputs n1 and vref, output out."""
    count = 0
    for line in subcircuit(path, cell):
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] == "ota" and words[1:4] == ["n1", "vref", "out"]:
            count += 1
    return count


def quality(gd, g, tau, c1, c2, loss_n1, loss_out, integrators=1):
    """Q of the core's denominator, delay to first order, with g1 as that many OTAs in parallel."""
    loop = integrators * g * g
    shifted = c2 - tau * gd
    a2 = c1 * shifted
    a1 = (gd + loss_out) * c1 + loss_n1 * shifted - 2 * tau * loop
    a0 = loop + (gd + loss_out) * loss_n1
    if a2 <= 0 or a1 <= 0:
        raise AbsorbError("the delay leaves the core with no damping")
    return math.sqrt(a0 * a2) / a1


def damping(g, tau, c1, c2, loss_n1, loss_out, target=1 / math.sqrt(2), integrators=1):
    """Damping gm that gives the core its target Q."""
    def error(gd):
        return quality(gd, g, tau, c1, c2, loss_n1, loss_out, integrators) - target
    low, high = 0.5 * g, min(1.5 * g, 0.9 * c2 / tau) if tau > 0 else 1.5 * g
    try:
        return brentq(error, low, high, xtol=1e-12)
    except ValueError:
        raise AbsorbError(f"no damping gm between {low * 1e6:.0f} and {high * 1e6:.0f} uS gives Q = {target:.4f}") from None


def absorb(ota, wires, resistor_size, arrays=None, base=ARRAY_BASE, nominal=NOMINAL, share=FIXED_SHARE,
           unit_share=UNIT_SHARE, load=LOAD, integrators=1):
    """Fixed capacitors (F), their square side (m), the damping gm (S) and its resistor length (m).
    g is the Gm that the bench measured, so that Q holds with the g1 and g2 drawn. g1 is that many
    OTAs in parallel, and C1's nominal value scales with it."""
    if integrators < 1:
        raise AbsorbError(f"g1 needs at least one OTA, not {integrators}")
    width, default = resistor_size
    co, ci, go = ota["co_ff"] * 1e-15, ota["ci_ff"] * 1e-15, ota["go_us"] * 1e-6
    tau = ota["tau_ps"] * 1e-12
    measured = ota["gm_us"] * 1e-6
    arrays = arrays or {"n1": 2 * integrators, "out": 1}
    nominal = {"n1": integrators * nominal["n1"], "out": nominal["out"]}
    parasitic = {
        "n1": 2 * co + integrators * ci + wires["n1"] + arrays["n1"] * base,
        "out": (integrators + 1) * co + 2 * ci + wires["out"] + arrays["out"] * base + load,
    }
    fixed = {node: share * nominal[node] - parasitic[node] for node in ("n1", "out")}
    unit = unit_share * nominal["out"]
    mid = {node: (share + 3 * unit_share) * nominal[node] for node in ("n1", "out")}
    gd = damping(measured, tau, mid["n1"], mid["out"], 2 * go, (integrators + 1) * go, integrators=integrators)

    # Split tail: 1/Gm = 1/gm_pair + R/2
    extra = 2 * (1 / gd - 1 / measured)
    length = default + extra * width / SHEET_OHMS
    return {
        "c1_par": parasitic["n1"], "c2_par": parasitic["out"],
        "c1_fixed": fixed["n1"], "c2_fixed": fixed["out"],
        "c1_side": cmim(fixed["n1"]), "c2_side": cmim(fixed["out"]),
        "gd": gd, "ldeg_gd": length,
        "unit": unit, "unit_side": cmim(unit),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penlow.absorb", description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="core netlist with the nodes n1 and out (schematic or extracted)")
    parser.add_argument("figures", help="printout of the ota_char bench on the OTA schematic, same corner")
    parser.add_argument("--cells", required=True, help="netlist holding .subckt ota")
    parser.add_argument("--cell", default="penlow_core")
    parser.add_argument("--schematic", help="core schematic that holds the trim_array instances (default: netlist)")
    parser.add_argument("--delay", help="printout of the ota_char bench on the drawn OTA, whose tau_ps is taken")
    args = parser.parse_args(argv)
    try:
        ota = read_figures(args.figures)
        if args.delay:
            ota["tau_ps"] = read_figures(args.delay)["tau_ps"]
        wires = node_parasitics(args.netlist, args.cell, ["n1", "out"])
        arrays = arrays_on(args.schematic or args.netlist, args.cell, ["n1", "out"])
        if arrays["n1"] == 0 or arrays["out"] == 0:
            raise AbsorbError(f"no trim_array on n1 or out in {args.schematic or args.netlist}")
        integrators = integrators_in(args.schematic or args.netlist, args.cell)
        if integrators == 0:
            raise AbsorbError(f"no OTA from n1 to out in {args.schematic or args.netlist}")
        result = absorb(ota, wires, resistor(args.cells), arrays, integrators=integrators)
    except AbsorbError as error:
        print(f"absorb: {error}", file=sys.stderr)
        return 2
    print(f"tau_ps       = {ota['tau_ps']:.1f}")
    print(f"wire_n1_ff   = {wires['n1'] * 1e15:.2f}")
    print(f"wire_out_ff  = {wires['out'] * 1e15:.2f}")
    print(f"arrays_n1    = {arrays['n1']}")
    print(f"arrays_out   = {arrays['out']}")
    print(f"g1_otas      = {integrators}")
    print(f"c1_par_ff    = {result['c1_par'] * 1e15:.2f}")
    print(f"c2_par_ff    = {result['c2_par'] * 1e15:.2f}")
    print(f"c1_fixed_ff  = {result['c1_fixed'] * 1e15:.2f}")
    print(f"c2_fixed_ff  = {result['c2_fixed'] * 1e15:.2f}")
    print(f"c1_side_um   = {result['c1_side'] * 1e6:.3f}")
    print(f"c2_side_um   = {result['c2_side'] * 1e6:.3f}")
    print(f"unit_ff      = {result['unit'] * 1e15:.2f}")
    print(f"unit_side_um = {result['unit_side'] * 1e6:.3f}")
    print(f"gd_us        = {result['gd'] * 1e6:.2f}")
    print(f"ldeg_gd_um   = {result['ldeg_gd'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
