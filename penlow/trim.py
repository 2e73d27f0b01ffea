# ----------------------------------------------------------------------------
# trim.py    Trim bench: search, response, noise and range
# ----------------------------------------------------------------------------

from . import bench, fixture, measure, ngspice, search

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


def main():
    environment = ngspice.environment()
    chosen, landings, responses, guess = search.search(environment, extra=[MID, LOWEST, HIGHEST])
    frequency, response = responses[chosen.code]
    mid = landings[MID].f0
    return {
        "code": search.code_number(chosen.code),
        "f0_mhz": chosen.f0 / 1e6,
        "peak_db": chosen.peak_db,
        "dc_gain_db": chosen.dc_gain_db,
        "atten_40m_db": chosen.dc_gain_db - measure.gain_at(frequency, response, 40e6),
        "noise_uvrms": noise_uvrms(environment, chosen.code, guess),
        "f0_mid_mhz": mid / 1e6,
        "range_up_pct": 100 * (landings[LOWEST].f0 / mid - 1),
        "range_down_pct": 100 * (1 - landings[HIGHEST].f0 / mid),
    }


if __name__ == "__main__":
    bench.entry("trim", main)
