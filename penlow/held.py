# ----------------------------------------------------------------------------
# held.py    f0 with the trim code held over supply and temperature
# ----------------------------------------------------------------------------

from . import bench, fixture, ngspice, search

TRIM_VDD = 1.2
TRIM_TEMP = 27
ENDS = {"low_cold": (1.14, 0), "low_hot": (1.14, 85), "high_cold": (1.32, 0), "high_hot": (1.32, 85)}

# A held code loses 3 to 4.4% of f0 from 0 to 85 C, about 70% of it above 27 C, so a part trimmed
# to 10 MHz at 27 C would sit low in the 9.5 to 10.5 MHz window when hot. Trimming to 10.1 MHz
# centres that drift in the window.
TRIM_TARGET_HZ = 10.1e6


def at(environment, vdd, temp):
    """The environment of one supply and temperature point, on the corner's process and passives."""
    return {**environment, "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": f"{temp:g}"}


def held_f0(environment, code, name):
    """-3 dB frequency of one code at the environment's supply and temperature. The operating
    point is solved at code 00 first, as the search solves it, and seeds the code's own: at ss
    with rppd and MIM at bcs, 1.14 V and 0 C, gmin and source stepping fail from zero at code 65."""
    guess = fixture.operating_point(environment, name=f"{name}_op")
    frequency, response = search.ladder(environment, [code], guess, name=name)[code]
    one = search.landing(code, frequency, response)
    return one.f0


def main():
    environment = ngspice.environment()
    chosen, _, _, _ = search.search(at(environment, TRIM_VDD, TRIM_TEMP), target=TRIM_TARGET_HZ)
    held = {end: held_f0(at(environment, *point), chosen.code, end) for end, point in ENDS.items()}

    figures = {"code": search.code_number(chosen.code), "f0_trim_mhz": chosen.f0 / 1e6}
    figures.update({f"f0_{end}_mhz": f0 / 1e6 for end, f0 in held.items()})
    figures["f0_held_min_mhz"] = min(held.values()) / 1e6
    figures["f0_held_max_mhz"] = max(held.values()) / 1e6
    figures["drift_pct"] = 100 * (max(held.values()) - min(held.values())) / chosen.f0
    return figures


if __name__ == "__main__":
    bench.entry("held", main)
