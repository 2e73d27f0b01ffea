# ----------------------------------------------------------------------------
# func.py    Whole-circuit bench from a supply ramp
# ----------------------------------------------------------------------------

import numpy as np
from scipy.integrate import trapezoid

from . import bench, fixture, measure, ngspice, search

RAMP = 1e-6
QUIET = (2.0e-6, 2.5e-6)   # idle current window, after the bias has settled (1 us from the ramp)
TONES_ON = 2.5e-6
WINDOW = 3.0e-6             # two periods of 2 MHz after one period of settling
PERIOD = 0.5e-6
STEP = 0.4e-9               # 62 points a period of the 40 MHz tone
PERIODS = 2
PEAK_V = 0.05
STOP = WINDOW + PERIODS * PERIOD


def main():
    environment = ngspice.environment()
    chosen, _, _, guess = search.search(environment)
    vdd = float(environment["SIGNOFF_VDD"])

    # The 40 MHz tone rides in series with the 2 MHz one, both from the same 200 ohm source
    signal = f"dc 0 sin(0 {PEAK_V} 2meg {TONES_ON:g})"
    body = "\n".join([
        f"vhigh sig_high cm dc 0 sin(0 {PEAK_V} 40meg {TONES_ON:g})",
        ".control", "set num_threads=1", "save v(out) v(vin) i(vdd)",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "wrdata wave.txt v(out) v(vin) i(vdd)", ".endc",
    ])
    deck = fixture.deck(environment, body, code=chosen.code, signal=signal, supply=f"pwl(0 0 {RAMP:g} {vdd})",
                        title="penlow func", signal_return="sig_high")
    ngspice.run(deck, environment["SIGNOFF_DIR"], "func")
    time, out, vin, supply = ngspice.read_real(f"{environment['SIGNOFF_DIR']}/wave.txt", 3)

    quiet = (time >= QUIET[0]) & (time <= QUIET[1])
    idd = -trapezoid(supply[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    output = measure.coherent_spectrum(time, out, WINDOW, PERIOD, PERIODS, points_per_period=2048)
    source = measure.coherent_spectrum(time, vin, WINDOW, PERIOD, PERIODS, points_per_period=2048)
    low, high = PERIODS * 1, PERIODS * 20
    gain_low = 20 * np.log10(abs(output[low]) / abs(source[low]))
    gain_high = 20 * np.log10(abs(output[high]) / abs(source[high]))
    return {
        "code": search.code_number(chosen.code),
        "gain_2m_db": gain_low,
        "rej_40m_db": gain_low - gain_high,
        "idd_ma": 1e3 * idd,
    }


if __name__ == "__main__":
    bench.entry("func", main)
