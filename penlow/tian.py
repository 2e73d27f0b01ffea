# ----------------------------------------------------------------------------
# tian.py    Phase margin from the stab bench's loop gain
# ----------------------------------------------------------------------------

import os

import numpy as np

from . import bench, measure, ngspice


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain T (the closed loop is 1/(1+T))."""
    frequency, loop = measure._checked(frequency, loop)
    measure._frequencies(frequency)
    level = measure.gain_db(loop)
    if loop[0].real <= 0:
        raise measure.MeasureError("the loop gain is not positive at the first frequency, so the feedback is not negative")
    if level[0] <= 0:
        raise measure.MeasureError("the loop gain is under 1 at the first frequency")
    below = np.nonzero(level <= 0)[0]
    if len(below) == 0:
        raise measure.MeasureError("the loop gain never falls to 1 inside the sweep")
    upper = below[0]
    lower = upper - 1
    share = level[lower] / (level[lower] - level[upper])
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    crossing = np.exp(np.log(frequency[lower]) + share * np.log(frequency[upper] / frequency[lower]))
    angle = phase[lower] + share * (phase[upper] - phase[lower])
    return float(crossing), float(180 + np.degrees(angle))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    frequency, loop = ngspice.read_complex(f"{folder}/loop.txt")
    crossing, margin = phase_margin(frequency, loop)
    return {"unity_mhz": crossing / 1e6, "pm_deg": margin}


if __name__ == "__main__":
    bench.entry("stab", main)
