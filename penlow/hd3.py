# ----------------------------------------------------------------------------
# hd3.py    Linearity benches: 100 mV and 200 mV peak at 2 MHz
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from . import absorb, bench, fixture, measure, ngspice, search

TONE_HZ = 2e6


class Tone(NamedTuple):
    peak: float
    settle_periods: int
    periods: int

    @property
    def start(self):
        return self.settle_periods / TONE_HZ

    @property
    def stop(self):
        return (self.settle_periods + self.periods) / TONE_HZ


PEAK_V = 0.1
# Two periods of settling and two measured, at a 1 ns step: against four and four at 0.5 ns the
# third harmonic moved by 0.003 dB at tt (-57.285 against -57.282 dBc, extracted), at a quarter
# of the cost
SETTLE_PERIODS = 2
PERIODS = 2
STEP = 1e-9
ROW = Tone(PEAK_V, SETTLE_PERIODS, PERIODS)
START = ROW.start
STOP = ROW.stop
LARGE = Tone(0.2, 2, 2)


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


def transient(environment, code, guess, name="hd3", tone=ROW):
    """The tone at a code: time and output over the run, and the least VDS of the tail sources of
    every OTA over the window."""
    nets = tail_nets(fixture.ROOT / "build" / "netlist" / "ota.spice")
    tails = [fixture.inner(environment, instance, net) for instance in fixture.OTAS for net in nets]
    control = [".control", "set num_threads=1", "save v(out) " + " ".join(tails),
               f"tran {STEP:g} {tone.stop:g} 0 {STEP:g}", f"wrdata {name}_tone.txt v(out)", f"wrdata {name}_tails.txt " + " ".join(tails),
               ".endc"]
    signal = f"dc 0 sin(0 {tone.peak:g} {TONE_HZ:g})"
    deck = fixture.deck(environment, "\n".join(control), code=code, signal=signal, title="penlow hd3", guess=guess)
    folder = environment["SIGNOFF_DIR"]
    ngspice.run(deck, folder, name)
    time, out = ngspice.read_real(f"{folder}/{name}_tone.txt")
    columns = ngspice.read_columns(f"{folder}/{name}_tails.txt", 2 * len(tails))
    inside = (columns[0] >= tone.start) & (columns[0] <= tone.stop)
    return time, out, float(np.min(columns[1::2][:, inside]))


def main():
    environment = ngspice.environment()
    chosen, _, _, guess = search.search(environment)
    time, out, tail_vds_min = transient(environment, chosen.code, guess)
    return {
        "code": search.code_number(chosen.code),
        "hd3_dbc": measure.hd3_dbc(time, out, ROW.start, TONE_HZ, ROW.periods),
        "tail_vds_min_mv": 1e3 * tail_vds_min,
    }


def main_large():
    environment = ngspice.environment()
    chosen, _, _, guess = search.search(environment)
    time, out, tail_vds_min = transient(environment, chosen.code, guess, name="hd3_200m", tone=LARGE)
    return {
        "code": search.code_number(chosen.code),
        "hd3_200m_dbc": measure.hd3_dbc(time, out, LARGE.start, TONE_HZ, LARGE.periods),
        "tail_vds_min_200m_mv": 1e3 * tail_vds_min,
    }


# The 200 mV tone is a bench of its own (--large), so that the many rows of the
# 100 mV tone (ends, mismatch, common level) do not pay for it
if __name__ == "__main__":
    import sys

    if sys.argv[1:] == ["--large"]:
        bench.entry("hd3_large", main_large)
    elif sys.argv[1:]:
        print(f"hd3: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        sys.exit(2)
    else:
        bench.entry("hd3", main)
