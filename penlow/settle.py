# ----------------------------------------------------------------------------
# settle.py    Bias settling time from the startup bench
# ----------------------------------------------------------------------------

import os
import sys

from . import measure, ngspice


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, ramp, held = ngspice.read_real(f"{folder}/bias.txt", 2)
    times = {
        "ramp": measure.settle_time(time, ramp),
        "held": measure.settle_time(time, held),
    }
    print(f"settle_ramp_us = {times['ramp'] * 1e6:.6g}")
    print(f"settle_held_us = {times['held'] * 1e6:.6g}")
    print(f"bias_ua = {ramp[-1] * 1e6:.6g}")
    print(f"settle_us = {max(times.values()) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
