# ----------------------------------------------------------------------------
# headroom.py    Saturation margin of the OTA cascodes in the filter
# ----------------------------------------------------------------------------

import re

from . import absorb, bench, fixture, ngspice

CODE = (3, 3)
OUTPUT_STAGES = ["xg1", "xgd"]          # the OTAs whose MP3C sits on out
CASCODE = re.compile(r"xm[pn]\dc")     # MP1C to MP4C, MN1C and MN2C
OTA_PORTS = ["inp", "inn", "out", "vbn", "vdd", "vss"]
TOP = {"vin": "vin", "vref": "vref", "out": "out", "vdd": "vdd", "vss": "0", "vbn": "xdut.vbn"}


def cascodes(netlist):
    """Cascode devices of the OTA schematic: {name: (kind, drain, gate, source, bulk, sizes)}."""
    try:
        lines = absorb.subcircuit(netlist, "ota")
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    found = {}
    for line in lines:
        words = line.split()
        if CASCODE.fullmatch(words[0]) and len(words) >= 6 and words[5] in ("sg13_lv_pmos", "sg13_lv_nmos"):
            sizes = " ".join(word for word in words[6:] if word.split("=")[0] in ("w", "l", "ng"))
            found[words[0]] = (words[5], *words[1:5], sizes)
    if "xmp3c" not in found:
        raise ngspice.SimulationError(f"{netlist} holds no MP3C among its cascodes {sorted(found)}")
    return found


def connections(core):
    """Each OTA instance's port nets in the core netlist, {instance: {port: net}}."""
    found = {}
    for line in absorb.subcircuit(core, "penlow_core"):
        words = [word for word in line.split() if "=" not in word]
        if words[0] in fixture.OTAS:
            found[words[0]] = dict(zip(OTA_PORTS, words[1:7]))
    if sorted(found) != sorted(fixture.OTAS):
        raise ngspice.SimulationError(f"{core}: OTA instances {sorted(found)}, not {fixture.OTAS}")
    return found


def voltage(values, environment, ports, instance, net):
    """A net's voltage at the operating point: a port of the OTA through the core and the top, or a
    net inside it."""
    if net in ports:
        core_net = ports[net]
        name = TOP.get(core_net, f"xdut.xcore.{core_net}")
    else:
        name = fixture.inner(environment, instance, net)[2:-1]
    if name == "0":
        return 0.0
    if name not in values:
        raise ngspice.SimulationError(f"the operating point holds no voltage for {name}")
    return values[name]


def replica_deck(environment, terminals):
    """Each cascode alone, its terminals held at the filter's operating point, so that the kit's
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


def main():
    environment = ngspice.environment()
    folder = environment["SIGNOFF_DIR"]
    devices = cascodes(fixture.ROOT / "build" / "netlist" / "ota.spice")
    ports = connections(fixture.ROOT / "spice" / "penlow_core.spice")

    fixture.operating_point(environment, code=CODE, name="op")
    values = ngspice.read_print(f"{folder}/op.txt")
    where, terminals = [], []
    for instance in fixture.OTAS:
        for name, (kind, *nets, sizes) in devices.items():
            volts = [voltage(values, environment, ports[instance], instance, net) for net in nets]
            where.append((instance, name))
            terminals.append((kind, volts, sizes))

    deck, probes = replica_deck(environment, terminals)
    ngspice.run(deck, folder, "replicas")
    found = dict(zip(where, margins(ngspice.read_print(f"{folder}/replicas.log"), probes, len(terminals))))
    return {
        "mp3c_margin_mv": 1e3 * min(found[(instance, "xmp3c")] for instance in OUTPUT_STAGES),
        "cas_margin_min_mv": 1e3 * min(found.values()),
    }


if __name__ == "__main__":
    bench.entry("headroom", main)
