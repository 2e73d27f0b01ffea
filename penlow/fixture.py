# ----------------------------------------------------------------------------
# fixture.py    Testbench around the whole filter
# ----------------------------------------------------------------------------

import functools
import re
from pathlib import Path
from typing import NamedTuple

from . import absorb, ngspice

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "penlow_core.spice"
PINS = ["t1_0", "t1_1", "t1_2", "t2_0", "t2_1", "t2_2"]
OTA_CELLS = ("ota", "ota_gd")
OTA_PORTS = ["inp", "inn", "out", "vbn", "vdd", "vss"]
CORE_TOP = {"vin": "vin", "vref": "vref", "out": "out", "vdd": "vdd", "vss": "0", "vbn": "xdut.vbn"}
LOAD = "xload out 0 cap_cmim w=25.75u l=25.75u"  # ADC sampling capacitor, 1.0 pF at typical
COMMON = 0.7   # input common level, moved by the sign-off's vcm parameter where a row sets it


# ----------------------------------------------------------------------------
# OTA instances of the core
# ----------------------------------------------------------------------------

class Ota(NamedTuple):
    cell: str
    ports: dict


def ota_instances(core=CORE):
    """Every instance of ota or ota_gd in the core, in netlist order, {instance: Ota(cell, {port: net})}."""
    try:
        lines = absorb.subcircuit(core, "penlow_core")
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    found = {}
    for line in lines:
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
        if not words[0].startswith("x") or words[-1] not in OTA_CELLS:
            continue
        if len(words) != len(OTA_PORTS) + 2:
            raise ngspice.SimulationError(f"{core}: {words[0]} has {len(words) - 2} port nets, not {len(OTA_PORTS)}")
        if words[0] in found:
            raise ngspice.SimulationError(f"{core}: {words[0]} appears twice")
        found[words[0]] = Ota(words[-1], dict(zip(OTA_PORTS, words[1:-1])))
    if not found:
        raise ngspice.SimulationError(f"{core} holds no instance of {' or '.join(OTA_CELLS)}")
    return found


def __getattr__(name):
    # OTAS is read from the core netlist on each use, so that an added instance needs no edit here
    if name == "OTAS":
        return list(ota_instances())
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def core_probe(net):
    """Probe name of a net of the core as seen from the testbench's top."""
    return CORE_TOP.get(net, f"xdut.xcore.{net}")


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def common_level(environment):
    """The common level of vin and vref: SIGNOFF_VCM where the row gives it, else 0.7 V."""
    text = environment.get("SIGNOFF_VCM", "")
    if not text:
        return COMMON
    try:
        level = float(text)
    except ValueError:
        raise ngspice.SimulationError(f"SIGNOFF_VCM = {text!r} is no voltage") from None
    if not 0.4 <= level <= 1.0:
        raise ngspice.SimulationError(f"SIGNOFF_VCM = {level} V lies outside 0.4 to 1.0 V")
    return level


def levels(code, vdd):
    """Pin voltages of a trim code (k1, k2): binary words, bit 0 first, 1 = capacitor in."""
    first, second = code
    if not (0 <= first <= 7 and 0 <= second <= 7):
        raise ValueError(f"trim code {code} is outside 0..7")
    bits = [(first >> bit) & 1 for bit in range(3)] + [(second >> bit) & 1 for bit in range(3)]
    return {pin: vdd * bit for pin, bit in zip(PINS, bits)}


def deck(environment, body, code=(0, 0), signal="dc 0 ac 1", supply=None, title="penlow bench", guess=(), signal_return="cm",
         top="penlow", cells=(), enable=None):
    """The filter from its pins: the common-level source (0.7 V) through 200 ohm on vin and vref, trim pins through
    1 kohm, en through 1 kohm from vdd unless enable gives its source, 1 pF cap_cmim on out. The sign-off's header and cells come first, and a .temp line
    after them where the environment gives SIGNOFF_TEMP, since ngspice takes the last one. A second source can
    sit in series with vsig between signal_return and cm. Another top with the same pins (the
    model biquad) can be given, with the lines that define it in cells."""
    vdd = float(environment["SIGNOFF_VDD"])
    supply = supply or f"dc {vdd}"
    lines = [
        f"* {title}",
        f'.include "{environment["SIGNOFF_HEADER"]}"',
        f'.include "{environment["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "spice" / "penlow.spice"}"',
        *cells,
        *([f".temp {float(environment['SIGNOFF_TEMP']):g}"] if environment.get("SIGNOFF_TEMP") else []),
        ".options method=gear reltol=1e-4",
        "",
        "* supply and source",
        f"vdd vdd 0 {supply}",
        f"vcm cm 0 dc {common_level(environment):g}",
        f"vsig sig {signal_return} {signal}",
        "rsig sig vin 200",
        "rref cm vref 200",
        "",
        "* trim pins",
    ]
    for pin, volts in levels(code, vdd).items():
        lines += [f"v{pin} {pin}_drive 0 dc {volts:g}", f"r{pin} {pin}_drive {pin} 1k"]
    lines += [f"ven en_drive 0 {enable or f'dc {vdd:g}'}", "ren en_drive en 1k"]
    lines += [
        "",
        "* filter and ADC load",
        f"xdut vin vref out {' '.join(PINS)} en vdd 0 {top}",
        LOAD,
        "",
        *guess,
        body,
        ".end",
        "",
    ]
    return "\n".join(lines)


def alter_code(code, vdd):
    """Control lines that move the trim pins to another code without a reset."""
    return [f"alter v{pin} dc = {volts:g}" for pin, volts in levels(code, vdd).items()]


def operating_point(environment, code=(0, 0), name="op", signal="dc 0 ac 1", guess=()):
    """Node voltages of the live operating point, as .nodeset lines for the runs that follow.

    From zero, every operating point of the filter needs gmin stepping (about 0.5 s). Seeded
    with these, each code of a trim ladder converges in a few iterations."""
    folder = environment["SIGNOFF_DIR"]
    control = "\n".join([".control", "set num_threads=1", "set width=1000", "op", f"print all > {name}.txt", ".endc"])
    ngspice.run(deck(environment, control, code=code, signal=signal, title="penlow operating point", guess=guess), folder, name)
    values = ngspice.read_print(f"{folder}/{name}.txt")
    nodes = {node: value for node, value in values.items() if re.fullmatch(r"[a-z][\w.]*", node) and not node.startswith("n.")}
    if "out" not in nodes or "xdut.vbn" not in nodes:
        raise ngspice.SimulationError(f"{name}.txt holds no node voltages of the filter")
    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(nodes.items())]


def core_is_flat(environment):
    """True when the sign-off's netlist holds the extracted core, whose inner nets are flat (x1/n is x1_n)."""
    try:
        lines = absorb.subcircuit(environment["SIGNOFF_NETLIST"], "penlow_core")
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    return not any(line.split()[0] == "xg0" for line in lines)


def inner(environment, instance, net, core=CORE):
    """Probe name of a net inside one of the core's OTAs, on the schematic or the extracted core.
    The cell ota_gd holds the OTA one level down as xota. On the extracted core a net keeps its
    flat name (x1/n is x1_n) where the extraction could name it, and is found by its place in the
    circuit where it could not (the two halves of g1, see recovered_names)."""
    otas = ota_instances(core)
    if instance not in otas:
        raise ngspice.SimulationError(f"{core} holds no OTA instance {instance}")
    path = [instance, "xota", net] if otas[instance].cell == "ota_gd" else [instance, net]
    if not core_is_flat(environment):
        return "v(xdut.xcore." + ".".join(path) + ")"
    flat = "_".join(path)
    nets = extracted_nets(environment["SIGNOFF_NETLIST"])
    if flat not in nets:
        recovered = recovered_names(environment["SIGNOFF_NETLIST"], core)
        if net not in recovered.get(instance, {}):
            raise ngspice.SimulationError(f"the extracted core names no net {flat}, and {net} of {instance} was not found by its place")
        flat = recovered[instance][net]
    return f"v(xdut.xcore.{flat})"


# ----------------------------------------------------------------------------
# Nets of OTAs that the extraction left unnamed
# ----------------------------------------------------------------------------
# The extraction names a net after the schematic net that LVS matched to it.
# The two halves of g1 are alike and wired alike, so LVS can match either to
# either and names neither; their nets come out as net@(x,y) places. Each half
# is found here as a cluster of devices joined by inner nets, and its nets are
# named by matching the cluster against an OTA of the same cell whose nets the
# extraction did name (xg0), with the port nets replaced by the port names.

MOS_ROLES = ("ds", "g", "ds", "b")


def _devices(netlist):
    """Devices of the extracted core as (kind, sizes, [(net, role)])."""
    try:
        lines = absorb.subcircuit(netlist, "penlow_core")
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    found = []
    for line in lines:
        words = line.split()
        if not words[0].startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        sizes = tuple(sorted(word for word in words if word.split("=")[0] in ("w", "l", "nf", "ng")))
        model = plain[-1]
        if model.startswith("sg13_") and len(plain) == 6:
            found.append((model, sizes, list(zip(plain[1:5], MOS_ROLES))))
        elif len(plain) >= 3:
            nets = plain[1:-1]
            roles = ["end", "end"] + ["body"] * (len(nets) - 2) if model == "rppd" else [f"pin{index}" for index in range(len(nets))]
            found.append((model, sizes, list(zip(nets, roles))))
    return found


# Read once a bench: every probe of a run asks for the same netlist
@functools.lru_cache(maxsize=None)
def extracted_nets(netlist):
    return {net for _, _, pins in _devices(netlist) for net, _ in pins}


def _signatures(devices, label, rounds=12):
    """Weisfeiler-Lehman colours of the nets of a cluster of devices, starting from label(net)."""
    colour = {net: label(net) for _, _, pins in devices for net, _ in pins}
    for _ in range(rounds):
        device_colour = [hash((model, sizes, tuple(sorted((role, colour[net]) for net, role in pins)))) for model, sizes, pins in devices]
        around = {net: [] for net in colour}
        for shade, (_, _, pins) in zip(device_colour, devices):
            for net, role in pins:
                around[net].append((role, shade))
        colour = {net: hash((colour[net], tuple(sorted(around[net])))) for net in colour}
    return colour


@functools.lru_cache(maxsize=None)
def recovered_names(netlist, core=CORE):
    """{instance: {net: extracted name}} for OTA instances whose inner nets the extraction left
    unnamed. Those instances must be alike and wired alike, so which cluster is which of them is
    of no account."""
    otas = ota_instances(core)
    devices = _devices(netlist)
    nets = {net for _, _, pins in devices for net, _ in pins}
    outer = {net for ota in otas.values() for net in ota.ports.values()}
    missing = [name for name, ota in otas.items() if not any(net.startswith(name + "_") for net in nets)]
    if not missing:
        return {}
    cells = {otas[name].cell for name in missing}
    ports = {tuple(sorted(otas[name].ports.items())) for name in missing}
    if len(cells) != 1 or len(ports) != 1:
        raise ngspice.SimulationError(f"the unnamed OTAs {missing} are not alike and wired alike, so their nets cannot be told apart")
    cell = cells.pop()
    template = next((name for name, ota in otas.items() if ota.cell == cell and name not in missing), None)
    if template is None:
        raise ngspice.SimulationError(f"no named {cell} instance to match the unnamed OTAs {missing} against")
    prefix = template + ("_xota_" if cell == "ota_gd" else "_")

    # clusters of devices joined by nets other than the OTAs' ports
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for _, _, pins in devices:
        inside = [net for net, _ in pins if net not in outer]
        for net in inside[1:]:
            parent[root(net)] = root(inside[0])
    clusters = {}
    for device in devices:
        inside = [net for net, _ in device[2] if net not in outer]
        if inside:
            clusters.setdefault(root(inside[0]), []).append(device)

    def port_label(ota):
        roles = {net: port for port, net in ota.ports.items()}
        return lambda net: roles.get(net, "inner")

    holding = [group for group in clusters.values() if any(net.startswith(prefix) for _, _, pins in group for net, _ in pins)]
    if len(holding) != 1:
        raise ngspice.SimulationError(f"the devices of {template} form {len(holding)} clusters in the extracted core, not one")
    template_cluster = holding[0]
    template_colour = _signatures(template_cluster, port_label(otas[template]))
    named = {}
    for net, shade in template_colour.items():
        if net.startswith(prefix):
            named.setdefault(shade, set()).add(net[len(prefix):])
    shape = sorted((model, sizes) for model, sizes, _ in template_cluster)
    candidates = [group for group in clusters.values() if group is not template_cluster
                  and sorted((model, sizes) for model, sizes, _ in group) == shape
                  and not any(net.startswith(tuple(name + "_" for name in otas)) for _, _, pins in group for net, _ in pins)]
    if len(candidates) != len(missing):
        raise ngspice.SimulationError(f"found {len(candidates)} unnamed clusters shaped like {template}, not {len(missing)} for {missing}")
    candidates.sort(key=lambda group: min(net for _, _, pins in group for net, _ in pins if net not in outer))
    found = {}
    for name, group in zip(missing, candidates):
        colour = _signatures(group, port_label(otas[name]))
        found[name] = {}
        for net, shade in colour.items():
            if net in outer or shade not in named:
                continue
            if len(named[shade]) == 1:
                found[name][next(iter(named[shade]))] = net
        if len(set(colour.values())) != len(set(template_colour.values())):
            raise ngspice.SimulationError(f"{name} does not match {template} net for net")
    return found