# ----------------------------------------------------------------------------
# hd3.py    Linearity bench: 100 mV peak at 2 MHz
# ----------------------------------------------------------------------------

import numpy as np

from . import absorb, bench, fixture, measure, ngspice, search

TONE_HZ = 2e6
PEAK_V = 0.1
SETTLE_PERIODS = 4
PERIODS = 4


def tail_nets(netlist):
    """Drain nets of the OTA's two tail sources: NMOS devices with their gate on vbn and their drain
    on an end of the degeneration resistor. The schematic's netlist is read, because a drawn OTA
    splits each device into fingers."""
    try:
        lines = [line.split() for line in absorb.subcircuit(netlist, "ota")]
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    ends = {node for words in lines if len(words) >= 5 and words[0][0] in "xr" and "rppd" in words for node in words[1:3]}
    nets = [words[1] for words in lines
            if len(words) >= 6 and words[0][0] in "xm" and words[5] == "sg13_lv_nmos" and words[2] == "vbn" and words[1] in ends]
    if len(nets) != 2:
        raise ngspice.SimulationError(f"expected two tail sources on vbn at the degeneration resistor, found {len(nets)}")
    return nets


def main():
    environment = ngspice.environment()
    chosen, _, _, guess = search.search(environment)
    period = 1 / TONE_HZ
    start = SETTLE_PERIODS * period
    stop = start + PERIODS * period
    nets = tail_nets(fixture.ROOT / "build" / "netlist" / "ota.spice")
    tails = [fixture.inner(environment, instance, net) for instance in fixture.OTAS for net in nets]
    control = [".control", "set num_threads=1", "save v(out) " + " ".join(tails),
               f"tran 0.5n {stop:g} 0 0.5n", "wrdata tone.txt v(out)", "wrdata tails.txt " + " ".join(tails), ".endc"]
    signal = f"dc 0 sin(0 {PEAK_V} {TONE_HZ:g})"
    deck = fixture.deck(environment, "\n".join(control), code=chosen.code, signal=signal, title="penlow hd3", guess=guess)
    ngspice.run(deck, environment["SIGNOFF_DIR"], "hd3")
    time, out = ngspice.read_real(f"{environment['SIGNOFF_DIR']}/tone.txt")
    columns = ngspice.read_columns(f"{environment['SIGNOFF_DIR']}/tails.txt", 2 * len(tails))
    inside = (columns[0] >= start) & (columns[0] <= stop)
    return {
        "code": search.code_number(chosen.code),
        "hd3_dbc": measure.hd3_dbc(time, out, start, TONE_HZ, PERIODS),
        "tail_vds_min_mv": 1e3 * float(np.min(columns[1::2][:, inside])),
    }


if __name__ == "__main__":
    bench.entry("hd3", main)
