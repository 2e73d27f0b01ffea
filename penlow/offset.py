# ----------------------------------------------------------------------------
# offset.py    Output offset after power-up
# ----------------------------------------------------------------------------

import numpy as np

from . import bench, fixture, ngspice, search

RAMP = 1e-6
WINDOW = (4.0e-6, 5.0e-6)   # bias settles 1 us after the ramp, the biquad 0.2 us later
STEP = 2e-9
CODE = (3, 3)               # a DC figure, so the trim code does not matter


def offset_mv(time, out, vin, window=WINDOW):
    """Mean of out minus vin over the window, in mV."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise ngspice.SimulationError(f"the run holds {np.count_nonzero(inside)} points inside the offset window")
    return 1e3 * float(np.mean(out[inside] - vin[inside]))


def main():
    environment = ngspice.environment()
    vdd = float(environment["SIGNOFF_VDD"])

    # From a supply ramp, so that the bias starts as in use and no operating point is trusted
    control = "\n".join([".control", "set num_threads=1", "save v(out) v(vin)",
                         f"tran {STEP:g} {WINDOW[1]:g} 0 {STEP:g}", "wrdata offset.txt v(out) v(vin)", ".endc"])
    deck = fixture.deck(environment, control, code=CODE, supply=f"pwl(0 0 {RAMP:g} {vdd})", title="penlow offset")
    ngspice.run(deck, environment["SIGNOFF_DIR"], "offset")
    time, out, vin = ngspice.read_real(f"{environment['SIGNOFF_DIR']}/offset.txt", 2)
    return {"code": search.code_number(CODE), "offset_mv": offset_mv(time, out, vin)}


if __name__ == "__main__":
    bench.entry("offset", main)
