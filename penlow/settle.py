# ----------------------------------------------------------------------------
# settle.py    Bias settling time from the startup bench
# ----------------------------------------------------------------------------

import os

from . import bench, measure, ngspice


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, ramp, held = ngspice.read_real(f"{folder}/bias.txt", 2)
    times = {
        "ramp": measure.settle_time(time, ramp),
        "held": measure.settle_time(time, held),
    }
    return {
        "settle_ramp_us": times["ramp"] * 1e6,
        "settle_held_us": times["held"] * 1e6,
        "bias_ua": ramp[-1] * 1e6,
        "settle_us": max(times.values()) * 1e6,
    }


if __name__ == "__main__":
    bench.entry("startup", main)
