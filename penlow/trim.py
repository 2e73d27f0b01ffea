# ----------------------------------------------------------------------------
# trim.py    Trim bench: search, response, noise and range
# ----------------------------------------------------------------------------

from . import absorb, bench, fixture, measure, ngspice, search

MID = (3, 3)
LOWEST = (0, 0)
HIGHEST = (7, 7)
NOISE = "noise v(out) vsig dec 50 1k 21meg"  # a dec sweep stops short of its end


def noise_uvrms(environment, code, guess):
    """Output noise of the chosen code, 1 kHz to 20 MHz. The sparse solver is set because KLU breaks .noise."""
    control = "\n".join([".control", "set num_threads=1", "option sparse", NOISE, "setplot noise1",
                         "wrdata noise.txt onoise_spectrum", ".endc"])
    ngspice.run(fixture.deck(environment, control, code=code, title="penlow trim noise", guess=guess), environment["SIGNOFF_DIR"], "noise")
    frequency, density = ngspice.read_real(f"{environment['SIGNOFF_DIR']}/noise.txt")
    return 1e6 * measure.integrated_noise(frequency, density, 1e3, 20e6)


def ideal_q(code, fixed=absorb.FIXED_SHARE, unit=absorb.UNIT_SHARE):
    """Q of the absorbed core at a code, from C1 = 2 C2 at the mid code."""
    return ((fixed + unit * code[1]) / (2 * (fixed + unit * code[0]))) ** 0.5


def q_error(landing, frequency, response):
    """Measured Q against the ideal Q of the landing's code, fitted up to 1.5 f0."""
    return measure.biquad_fit(frequency, response, 1.5 * landing.f0)[1] / ideal_q(landing.code) - 1


def main():
    environment = ngspice.environment()
    chosen, landings, responses, guess = search.search(environment, extra=[MID, LOWEST, HIGHEST])
    frequency, response = responses[chosen.code]
    mid = landings[MID].f0
    errors = [q_error(landings[code], *responses[code]) for code in search.candidates()]
    return {
        "code": search.code_number(chosen.code),
        "f0_mhz": chosen.f0 / 1e6,
        "peak_db": chosen.peak_db,
        "dc_gain_db": chosen.dc_gain_db,
        "atten_40m_db": chosen.atten_db,
        "noise_uvrms": noise_uvrms(environment, chosen.code, guess),
        "f0_mid_mhz": mid / 1e6,
        "range_up_pct": 100 * (landings[LOWEST].f0 / mid - 1),
        "range_down_pct": 100 * (1 - landings[HIGHEST].f0 / mid),
        "q_err_pct": 100 * q_error(chosen, frequency, response),
        "q_err_mid_pct": 100 * q_error(landings[MID], *responses[MID]),
        "q_err_min_pct": 100 * min(errors),
        "q_err_max_pct": 100 * max(errors),
    }


if __name__ == "__main__":
    bench.entry("trim", main)
