# ----------------------------------------------------------------------------
# search.py    Trim code search over an AC ladder
# ----------------------------------------------------------------------------

import dataclasses
import math

from . import fixture, measure, ngspice

TARGET_HZ = 10e6
SWEEP = "ac dec 50 10k 200meg"

# Each tier: largest |k1 - k2| and largest peaking allowed. The second tier is taken only when the
# first lands no code within 4% of 10 MHz, because f0 binds and peaking under 0.5 dB still passes.
TIERS = [(2, 0.2), (3, 0.4)]
ENOUGH = 0.04


@dataclasses.dataclass
class Landing:
    code: tuple
    f0: float
    peak_db: float
    dc_gain_db: float

    @property
    def error(self):
        return abs(self.f0 / TARGET_HZ - 1)


def candidates():
    spread = max(limit for limit, _ in TIERS)
    return [(first, second) for first in range(8) for second in range(8) if abs(first - second) <= spread]


def choose(landings):
    """The landing nearest 10 MHz in the first tier that gets within 4%, else the nearest of any tier."""
    if not landings:
        raise ValueError("no trim code was measured")
    best = None
    for spread, peaking in TIERS:
        allowed = [one for one in landings if abs(one.code[0] - one.code[1]) <= spread and one.peak_db <= peaking]
        if not allowed:
            continue
        nearest = min(allowed, key=lambda one: (one.error, one.peak_db, one.code))
        if best is None or nearest.error < best.error:
            best = nearest
        if best.error <= ENOUGH:
            return best
    if best is None:
        best = min(landings, key=lambda one: (one.peak_db, one.error, one.code))
    return best


def code_number(code):
    """The code as printed: T1 word in the tens, T2 word in the units."""
    return 10 * code[0] + code[1]


def landing(code, frequency, response):
    return Landing(code, measure.f3db(frequency, response), measure.peaking_db(frequency, response),
                   measure.gain_at(frequency, response, frequency[0]))


def ladder(environment, codes, guess, name="search"):
    """One ngspice run: the AC response of every code. Returns {code: (frequency, response)}."""
    vdd = float(environment["SIGNOFF_VDD"])
    folder = environment["SIGNOFF_DIR"]
    control = [".control", "set num_threads=1"]
    for code in codes:
        control += fixture.alter_code(code, vdd)
        control += [SWEEP, "let h = v(out)/v(vin)", f"wrdata {name}_{code[0]}{code[1]}.txt h", "destroy all"]
    control.append(".endc")
    ngspice.run(fixture.deck(environment, "\n".join(control), title=f"penlow {name}", guess=guess), folder, name)
    found = {}
    for code in codes:
        found[code] = ngspice.read_complex(f"{folder}/{name}_{code[0]}{code[1]}.txt")
    return found


def search(environment, extra=()):
    """Measure every candidate code (and any extra codes) in one run; return the chosen landing and all."""
    codes = list(dict.fromkeys([*candidates(), *extra]))
    guess = fixture.operating_point(environment)
    responses = ladder(environment, codes, guess)
    landings = {code: landing(code, *responses[code]) for code in codes}
    for one in landings.values():
        if not all(map(math.isfinite, (one.f0, one.peak_db, one.dc_gain_db))):
            raise ngspice.SimulationError(f"code {one.code} gave no finite figures")
    return choose([landings[code] for code in candidates()]), landings, responses, guess
