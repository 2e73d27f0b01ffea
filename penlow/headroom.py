# ----------------------------------------------------------------------------
# headroom.py    Saturation margin of the OTA devices in the filter
# ----------------------------------------------------------------------------

import re
import sys

from . import absorb, bench, fixture, ngspice

CODE = (3, 3)
CASCODE = re.compile(r"xm[pn]\dc")                    # MP1C to MP4C, MN1C and MN2C
COLUMN = re.compile(r"xm(p[1-4]c?|n[12]c?|t[12])")    # load columns and tails
INPUTS = {"p200": 0.2, "m200": -0.2}                   # vsig held at DC, about the common level


def devices(netlist, pattern=CASCODE):
    """Devices of the OTA schematic whose names match: {name: (kind, drain, gate, source, bulk, sizes)}."""
    try:
        lines = absorb.subcircuit(netlist, "ota")
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    found = {}
    for line in lines:
        words = line.split()
        if pattern.fullmatch(words[0]) and len(words) >= 6 and words[5] in ("sg13_lv_pmos", "sg13_lv_nmos"):
            sizes = " ".join(word for word in words[6:] if word.split("=")[0] in ("w", "l", "ng"))
            found[words[0]] = (words[5], *words[1:5], sizes)
    return found


def cascodes(netlist):
    """Cascode devices of the OTA schematic: {name: (kind, drain, gate, source, bulk, sizes)}."""
    found = devices(netlist)
    if "xmp3c" not in found:
        raise ngspice.SimulationError(f"{netlist} holds no MP3C among its cascodes {sorted(found)}")
    return found


def columns(netlist):
    """Devices of the load columns and the tails, each of which must be in the OTA."""
    found = devices(netlist, COLUMN)
    needed = [f"xmp{index}{end}" for index in range(1, 5) for end in ("", "c")]
    needed += [f"xmn{index}{end}" for index in range(1, 3) for end in ("", "c")] + ["xmt1", "xmt2"]
    if missing := [name for name in needed if name not in found]:
        raise ngspice.SimulationError(f"{netlist} holds no {', '.join(missing)}")
    return found


def connections(core):
    """Each OTA instance's port nets in the core netlist, {instance: {port: net}}."""
    return {instance: ota.ports for instance, ota in fixture.ota_instances(core).items()}


def output_stages(ports):
    """The OTAs whose MP3C sits on out."""
    found = [instance for instance, nets in ports.items() if nets["out"] == "out"]
    if not found:
        raise ngspice.SimulationError("no OTA of the core drives out")
    return found


def voltage(values, environment, ports, instance, net):
    """A net's voltage at the operating point: a port of the OTA through the core and the top, or a
    net inside it."""
    if net in ports:
        name = fixture.core_probe(ports[net])
    else:
        name = fixture.inner(environment, instance, net)[2:-1]
    if name == "0":
        return 0.0
    if name not in values:
        raise ngspice.SimulationError(f"the operating point holds no voltage for {name}")
    return values[name]


def replica_deck(environment, terminals):
    """Each device alone, its terminals held at the filter's operating point, so that the kit's
    model gives its saturation voltage whatever netlist the filter used."""
    lines = ["* penlow headroom replicas", f'.include "{environment["SIGNOFF_HEADER"]}"']
    if environment.get("SIGNOFF_TEMP"):
        lines.append(f".temp {float(environment['SIGNOFF_TEMP']):g}")
    probes = []
    for index, (kind, volts, sizes) in enumerate(terminals):
        for pin, level in zip("dgsb", volts):
            lines.append(f"v{pin}{index} {pin}{index} 0 dc {level:.6g}")
        lines.append(f"xr{index} d{index} g{index} s{index} b{index} {kind} {sizes}")
        probes += [f"@n.xr{index}.n{kind}[vds]", f"@n.xr{index}.n{kind}[vdss]"]
    lines += [".control", "set num_threads=1", "set width=1000", "op", *[f"print {probe}" for probe in probes],
              ".endc", ".end", ""]
    return "\n".join(lines), probes


def margins(values, probes, count):
    """|VDS| less the saturation voltage of each replica, in volts."""
    found = []
    for index in range(count):
        vds, vdss = (values.get(probe.lower()) for probe in probes[2 * index:2 * index + 2])
        if vds is None or vdss is None:
            raise ngspice.SimulationError(f"replica {index} printed no VDS or saturation voltage")
        found.append(abs(vds) - abs(vdss))
    return found


def least(found, case):
    """Least margin of one operating point, and the instance and device where it sits."""
    inside = {key[1:]: value for key, value in found.items() if key[0] == case}
    if not inside:
        raise ngspice.SimulationError(f"no replica margin at the operating point {case}")
    where = min(inside, key=inside.get)
    return inside[where], where


def main():
    environment = ngspice.environment()
    folder = environment["SIGNOFF_DIR"]
    netlist = fixture.ROOT / "build" / "netlist" / "ota.spice"
    ports = connections(fixture.CORE)
    chosen = {"rest": cascodes(netlist), **dict.fromkeys(INPUTS, columns(netlist))}

    # Operating points at rest and with the input held at each sign
    guess = fixture.operating_point(environment, code=CODE, name="op")
    values = {"rest": ngspice.read_print(f"{folder}/op.txt")}
    for case, level in INPUTS.items():
        fixture.operating_point(environment, code=CODE, name=f"op_{case}", signal=f"dc {level:g}", guess=guess)
        values[case] = ngspice.read_print(f"{folder}/op_{case}.txt")

    # One replica of each device at each operating point
    where, terminals = [], []
    for case, group in chosen.items():
        for instance in ports:
            for name, (kind, *nets, sizes) in group.items():
                volts = [voltage(values[case], environment, ports[instance], instance, net) for net in nets]
                where.append((case, instance, name))
                terminals.append((kind, volts, sizes))
    deck, probes = replica_deck(environment, terminals)
    ngspice.run(deck, folder, "replicas")
    found = dict(zip(where, margins(ngspice.read_print(f"{folder}/replicas.log"), probes, len(terminals))))

    figures = {
        "mp3c_margin_mv": 1e3 * min(found[("rest", instance, "xmp3c")] for instance in output_stages(ports)),
        "cas_margin_min_mv": 1e3 * least(found, "rest")[0],
    }
    for case in INPUTS:
        margin, (instance, name) = least(found, case)
        figures[f"column_margin_{case}_mv"] = 1e3 * margin
        print(f"headroom: least column margin with vsig at {INPUTS[case]:+g} V in {instance} {name}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    bench.entry("headroom", main)
