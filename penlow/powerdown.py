# ----------------------------------------------------------------------------
# powerdown.py    Power-down current and wake-up from en
# ----------------------------------------------------------------------------

import numpy as np
from scipy.integrate import trapezoid

from . import bench, fixture, measure, ngspice

RISE = 1e-9
WAKE = 1.0e-6               # en rises here
OFF_WINDOW = (0.5e-6, 0.95e-6)
STOP = WAKE + 4e-6
STEP = 2e-9
CODE = (3, 3)

# A filter that did not wake draws leakage only; a live one draws about 0.4 mA
LIVE_FLOOR = 50e-6

# Charge left on n1 and out by the time the filter is woken, as shares of vdd
STATES = {"low": (0, 0), "high": (1, 1), "n1_low": (0, 1), "n1_high": (1, 0)}


def off_current(time, supply, window=OFF_WINDOW):
    """Mean supply current over the window before en rises."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("the run holds no points in the power-down window")
    return float(trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def wake_time(time, out, supply, wake=WAKE):
    """Time from en rising until out stays within 1% of its settled level and the supply current
    within 2% of its own. A filter that never wakes gets the run's length from en."""
    after = time >= wake
    if np.count_nonzero(after) < 3:
        raise measure.MeasureError("the run stops before en rises")
    time, out, supply = time[after] - wake, out[after], supply[after]
    return max(measure.settle_time(time, out, band=0.01),
               measure.settle_time(time, supply, band=0.02, floor=LIVE_FLOOR))


def run(environment, state, levels):
    vdd = float(environment["SIGNOFF_VDD"])
    n1, out = (vdd * share for share in levels)
    body = "\n".join([
        f".ic v(xdut.xcore.n1)={n1:g} v(out)={out:g}",
        ".control", "set num_threads=1", "save v(out) i(vdd)",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}", f"wrdata {state}.txt v(out) i(vdd)", ".endc",
    ])
    enable = f"pwl(0 0 {WAKE:g} 0 {WAKE + RISE:g} {vdd:g})"
    deck = fixture.deck(environment, body, code=CODE, enable=enable, title=f"penlow powerdown, {state}")
    ngspice.run(deck, environment["SIGNOFF_DIR"], state)
    time, out, current = ngspice.read_real(f"{environment['SIGNOFF_DIR']}/{state}.txt", 2)
    return time, out, -current


def main():
    environment = ngspice.environment()
    off, wake = {}, {}
    for state, levels in STATES.items():
        time, out, supply = run(environment, state, levels)
        off[state] = off_current(time, supply)
        wake[state] = wake_time(time, out, supply)
    figures = {"idd_off_na": 1e9 * max(off.values()), "wake_us": 1e6 * max(wake.values())}
    figures.update({f"wake_{state}_us": 1e6 * value for state, value in wake.items()})
    return figures


if __name__ == "__main__":
    bench.entry("powerdown", main)
