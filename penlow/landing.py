# ----------------------------------------------------------------------------
# landing.py    Trim landing table over the untrimmed spread
# ----------------------------------------------------------------------------
"""Where the trim search lands a part, from the ideal biquad with trimmed nodes.

Each node is C(k) = Cnom (a + r k). A part whose untrimmed f0 is off by a factor s has every g
scaled by s; a Q error e scales the damping gd by 1 / (1 + e). With C1 = 2 C2 nominal:

    w0 = s g / sqrt(C1 C2)      Q = w0 C2 (1 + e) / (s g)
    f3dB = w0 sqrt(1 - 1/(2Q^2) + sqrt((1 - 1/(2Q^2))^2 + 1)) / 2 pi
    peaking = 20 log10(Q / sqrt(1 - 1/(4Q^2))) for Q > 1/sqrt(2), else 0

The search itself is penlow.search.choose, the code that the trimmed benches run.
"""

import argparse
import math
import sys

from . import absorb, search

NOMINAL_HZ = 10e6
# Untrimmed spread: f0 at the mid code from the trim bench on the extracted core at slow and fast
# was 8.23 and 12.86 MHz with a = 0.74, r = 0.095 (0.844 and 1.318 of that design's ideal
# 9.756 MHz), widened by 3% each way for mismatch. The redrawn OTA and the cascoded bias give 8.86
# and 13.03 MHz (0.886 and 1.303 of the ideal 10 MHz with a = 0.73, r = 0.09), inside it, so the
# wider spread is kept.
SPREAD = (-0.186, 0.348)
# Q errors: the least and greatest over every candidate code at the corners (q_err_min_pct and
# q_err_max_pct, -2.80% at slow to +4.80% at fast with the redrawn OTA), rounded outward.
Q_ERRORS = (-0.03, 0.0, 0.05)
STEP = 0.005


def pole(scale, code, fixed, unit, q_error=0.0):
    """w0 and Q of a part at one code."""
    first = fixed + unit * code[0]
    second = fixed + unit * code[1]
    w0 = 2 * math.pi * NOMINAL_HZ * scale / math.sqrt(first * second)
    return w0, math.sqrt(second / (2 * first)) * (1 + q_error)


def attenuation_db(scale, code, fixed, unit, q_error=0.0, frequency=search.ATTEN_HZ):
    """Gain at DC over the gain at a frequency, 10 log10((1 - x^2)^2 + (x/Q)^2) with x = w/w0."""
    w0, q = pole(scale, code, fixed, unit, q_error)
    x = 2 * math.pi * frequency / w0
    return 10 * math.log10((1 - x * x) ** 2 + (x / q) ** 2)


def response(scale, code, fixed, unit, q_error=0.0):
    """-3 dB frequency and peaking of a part at one code."""
    w0, q = pole(scale, code, fixed, unit, q_error)
    term = 1 - 1 / (2 * q * q)
    f3db = w0 * math.sqrt(term + math.sqrt(term * term + 1)) / (2 * math.pi)
    peaking = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) if q > 1 / math.sqrt(2) else 0.0
    return f3db, peaking


def land(scale, fixed, unit, q_error=0.0):
    landings = []
    for code in search.candidates():
        f3db, peaking = response(scale, code, fixed, unit, q_error)
        landings.append(search.Landing(code, f3db, peaking, 0.0, attenuation_db(scale, code, fixed, unit, q_error)))
    return search.choose(landings)


def scales(spread=SPREAD, step=STEP):
    count = int(round((spread[1] - spread[0]) / step))
    return [1 + spread[0] + step * index for index in range(count + 1)]


def worst(fixed, unit, spread=SPREAD, q_errors=Q_ERRORS):
    """Worst landing error over the spread and Q errors, where it falls, and the least margin of the
    binding rows over the same landings."""
    found = (0.0, None, None)
    least = 1.0
    for scale in scales(spread):
        for q_error in q_errors:
            chosen = land(scale, fixed, unit, q_error)
            least = min(least, chosen.margin)
            if chosen.error > found[0]:
                found = (chosen.error, scale, q_error)
    return (*found, least)


def ranges(fixed, unit):
    """Trim range up (code 000) and down (code 111) against the mid code 011, for a Butterworth part."""
    mid = response(1, (3, 3), fixed, unit)[0]
    return response(1, (0, 0), fixed, unit)[0] / mid - 1, 1 - response(1, (7, 7), fixed, unit)[0] / mid


def table(fixed, unit, spread, out):
    out.write("| untrimmed f0 | Q error | code | f0 (MHz) | error | peaking (dB) | at 40 MHz (dB) | margin |\n")
    out.write("|---:|---:|---:|---:|---:|---:|---:|---:|\n")
    for scale in scales(spread, 0.02):
        for q_error in Q_ERRORS:
            chosen = land(scale, fixed, unit, q_error)
            out.write(f"| {100 * (scale - 1):+.0f}% | {100 * q_error:+.1f}% | {chosen.code[0]}{chosen.code[1]} "
                      f"| {chosen.f0 / 1e6:.2f} | {100 * chosen.error:.2f}% | {chosen.peak_db:.2f} "
                      f"| {chosen.atten_db:.1f} | {chosen.margin:.2f} |\n")


def choice(spread, out):
    out.write("| a | r | range up | range down | worst landing | at f0, Q error | least margin |\n")
    out.write("|---:|---:|---:|---:|---:|---:|---:|\n")
    for fixed in (0.70, 0.71, 0.72, 0.73, 0.74, 0.75, 0.76):
        for unit in (0.085, 0.09, 0.095, 0.10):
            up, down = ranges(fixed, unit)
            error, scale, q_error, least = worst(fixed, unit, spread)
            out.write(f"| {fixed:.2f} | {unit:.3f} | {100 * up:.1f}% | {100 * down:.1f}% | {100 * error:.2f}% "
                      f"| {100 * (scale - 1):+.1f}%, {100 * q_error:+.1f}% | {least:.3f} |\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penlow.landing", description="Trim landing tables.")
    parser.add_argument("--fixed", type=float, default=absorb.FIXED_SHARE, help="a, the fixed share of each node")
    parser.add_argument("--unit", type=float, default=absorb.UNIT_SHARE, help="r, one trim unit's share")
    parser.add_argument("--low", type=float, default=SPREAD[0], help="lowest untrimmed f0, as a fraction")
    parser.add_argument("--high", type=float, default=SPREAD[1], help="highest untrimmed f0, as a fraction")
    parser.add_argument("--worst", action="store_true", help="print only the worst landing, as a figure")
    args = parser.parse_args(argv)
    spread = (args.low, args.high)
    out = sys.stdout
    if args.worst:
        error, scale, q_error, least = worst(args.fixed, args.unit, spread)
        out.write(f"worst_landing_pct = {100 * error:.4g}\n")
        out.write(f"worst_scale_pct = {100 * (scale - 1):.4g}\n")
        out.write(f"least_margin = {least:.4g}\n")
        return 0
    out.write("<!-- Generated by python3 -m penlow.landing; do not edit by hand. -->\n\n")
    errors = ", ".join(f"{100 * q_error:+.1f}%" for q_error in Q_ERRORS)
    out.write(f"Landing over an untrimmed spread of {100 * spread[0]:+.1f}% to {100 * spread[1]:+.1f}% "
              f"with Q errors of {errors}, from the ideal biquad and the search's own choice rule. "
              "The margin is the least of the binding rows' margins (f0, peaking, attenuation at 40 MHz), "
              "each as a share of its window.\n\n")
    out.write("Fractions a and r against the worst landing and the least margin:\n\n")
    choice(spread, out)
    error, scale, q_error, least = worst(args.fixed, args.unit, spread)
    out.write(f"\nLandings at a = {args.fixed}, r = {args.unit} (worst {100 * error:.2f}% at "
              f"{100 * (scale - 1):+.1f}%, Q error {100 * q_error:+.1f}%, least margin {least:.3f}):\n\n")
    table(args.fixed, args.unit, spread, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
