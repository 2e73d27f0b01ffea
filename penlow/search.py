# ----------------------------------------------------------------------------
# search.py    Trim code search over an AC ladder
# ----------------------------------------------------------------------------

import dataclasses
import math

from . import fixture, measure, ngspice

TARGET_HZ = 10e6
ATTEN_HZ = 40e6
SWEEP = "ac dec 50 10k 200meg"

# Binding limits of the rows after trim, and the stretch row's peaking. The attenuation margin is
# taken against the 4.1 dB that a Butterworth part on target holds over the 20 dB row.
F0_LIMIT = 0.05
PEAK_LIMIT_DB = 0.5
ATTEN_LIMIT_DB = 20.0
ATTEN_SCALE_DB = 4.1
PEAK_STRETCH_DB = 0.2
SPREAD = 3          # largest |k1 - k2|, so that T2 holds Q
TIE = 0.02          # margins closer than this are taken as equal


@dataclasses.dataclass
class Landing:
    code: tuple
    f0: float
    peak_db: float
    dc_gain_db: float
    atten_db: float
    target: float = TARGET_HZ

    @property
    def error(self):
        return abs(self.f0 / self.target - 1)

    @property
    def margin(self):
        """Least margin of the binding rows that the code moves (f0, peaking and attenuation at 40 MHz),
        each as a share of its window."""
        return min(1 - self.error / F0_LIMIT, 1 - self.peak_db / PEAK_LIMIT_DB,
                   (self.atten_db - ATTEN_LIMIT_DB) / ATTEN_SCALE_DB)


def candidates():
    return [(first, second) for first in range(8) for second in range(8) if abs(first - second) <= SPREAD]


def choose(landings):
    """The landing with the most margin on the binding rows together. Among landings tied on that, the
    stretch row's 0.2 dB decides, then the lower peaking."""
    if not landings:
        raise ValueError("no trim code was measured")
    best = max(one.margin for one in landings)
    tied = [one for one in landings if one.margin >= best - TIE]
    return min(tied, key=lambda one: (one.peak_db > PEAK_STRETCH_DB, -round(one.margin / TIE), one.peak_db, one.code))


def code_number(code):
    """The code as printed: T1 word in the tens, T2 word in the units."""
    return 10 * code[0] + code[1]


def landing(code, frequency, response, target=TARGET_HZ):
    dc_gain = measure.gain_at(frequency, response, frequency[0])
    return Landing(code, measure.f3db(frequency, response), measure.peaking_db(frequency, response), dc_gain,
                   dc_gain - measure.gain_at(frequency, response, ATTEN_HZ), target)


def ladder(environment, codes, guess, name="search", **design):
    """One ngspice run: the AC response of every code. Returns {code: (frequency, response)}."""
    vdd = float(environment["SIGNOFF_VDD"])
    folder = environment["SIGNOFF_DIR"]
    control = [".control", "set num_threads=1"]
    for code in codes:
        control += fixture.alter_code(code, vdd)
        control += [SWEEP, "let h = v(out)/v(vin)", f"wrdata {name}_{code[0]}{code[1]}.txt h", "destroy all"]
    control.append(".endc")
    ngspice.run(fixture.deck(environment, "\n".join(control), title=f"penlow {name}", guess=guess, **design), folder, name)
    found = {}
    for code in codes:
        found[code] = ngspice.read_complex(f"{folder}/{name}_{code[0]}{code[1]}.txt")
    return found


def search(environment, extra=(), target=TARGET_HZ):
    """Measure every candidate code (and any extra codes) in one run; return the chosen landing and all.
    The f0 margin is taken about target."""
    codes = list(dict.fromkeys([*candidates(), *extra]))
    guess = fixture.operating_point(environment)
    responses = ladder(environment, codes, guess)
    landings = {code: landing(code, *responses[code], target) for code in codes}
    for one in landings.values():
        if not all(map(math.isfinite, (one.f0, one.peak_db, one.dc_gain_db, one.atten_db))):
            raise ngspice.SimulationError(f"code {one.code} gave no finite figures")
    return choose([landings[code] for code in candidates()]), landings, responses, guess
