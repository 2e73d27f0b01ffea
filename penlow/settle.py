# ----------------------------------------------------------------------------
# settle.py    Bias settling time from the startup bench
# ----------------------------------------------------------------------------

import os

from . import bench, measure, ngspice

# A dead bias still draws its start-up pull-up and the vpc pull-down that it drives (2.6 to 5.7 uA
# over the corners), so a start that ends under 10 uA is taken as dead. A live bias draws 22 uA or
# more.
DEAD_FLOOR = 10e-6


def figures(time, ramp, held):
    """Settling of both starts. The held copy must begin at zero current, or its start was not
    tested: an operating point that lost its hold would settle at once and read as 0 us."""
    if abs(held[0]) > DEAD_FLOOR:
        raise measure.MeasureError(f"the held copy begins at {held[0] * 1e6:.1f} uA, not at zero current: "
                                   "its hold did not hold")
    times = {
        "ramp": measure.settle_time(time, ramp, floor=DEAD_FLOOR),
        "held": measure.settle_time(time, held, floor=DEAD_FLOOR),
    }
    return {
        "settle_ramp_us": times["ramp"] * 1e6,
        "settle_held_us": times["held"] * 1e6,
        "bias_ua": ramp[-1] * 1e6,
        "settle_us": max(times.values()) * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return figures(*ngspice.read_real(f"{folder}/bias.txt", 2))


if __name__ == "__main__":
    bench.entry("startup", main)
