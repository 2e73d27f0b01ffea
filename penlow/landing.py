# ----------------------------------------------------------------------------
# landing.py    Trim landing table over the untrimmed spread
# ----------------------------------------------------------------------------
"""Where the trim search lands a part, from the ideal biquad with trimmed nodes.

Each node is C(k) = Cnom (a + r k). A part whose untrimmed f0 is off by a factor s has every g
scaled by s; a Q error e scales the damping gd by 1 / (1 + e). The OTA's delay makes e depend on the
code, since it weighs against C1 and C2, so each corner's e is a plane over the two words, fitted to
its measured trim ladder, and a band either side of it holds the fit's residual and mismatch. With
C1 = 2 C2 nominal:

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
# Untrimmed spread: f0 at the mid code over the ideal 10 MHz from the trim bench on the extracted core
# with g1 as two OTAs, 9.01 and 13.82 MHz at slow and fast (0.901 and 1.382), widened by 3% each
# way for mismatch.
SPREAD = (-0.126, 0.424)
# Q error of each code as e0 + e1 (T1 - 3) + e2 (T2 - 3), least-squares fits to q_err of every
# candidate code in the trim ladders at each corner (extracted core, signoff sim of the trim bench).
# The residual of the fits reaches 2.0%, which the band covers.
Q_PLANES = {
    "tt":   (0.0032, -0.0137, 0.0067),
    "slow": (-0.0094, -0.0118, 0.0065),
    "fast": (0.0214, -0.0167, 0.0071),
}
Q_BAND = (-0.02, 0.0, 0.02)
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


def plane(corner, offset=0.0):
    """Q error of each code at a corner, as a function of the code."""
    e0, e1, e2 = Q_PLANES[corner]
    return lambda code: e0 + e1 * (code[0] - 3) + e2 * (code[1] - 3) + offset


def land(scale, fixed, unit, q_error=0.0):
    """The code that the search chooses for a part. q_error is one Q error for every code, or a
    function of the code."""
    error_of = q_error if callable(q_error) else (lambda code: q_error)
    landings = []
    for code in search.candidates():
        error = error_of(code)
        f3db, peaking = response(scale, code, fixed, unit, error)
        landings.append(search.Landing(code, f3db, peaking, 0.0, attenuation_db(scale, code, fixed, unit, error)))
    return search.choose(landings)


def q_cases():
    """(label, Q error by code) for every corner's plane and band offset."""
    return [(f"{corner} {100 * offset:+.0f}%", plane(corner, offset)) for corner in Q_PLANES for offset in Q_BAND]


def scales(spread=SPREAD, step=STEP):
    count = int(round((spread[1] - spread[0]) / step))
    return [1 + spread[0] + step * index for index in range(count + 1)]


def worst(fixed, unit, spread=SPREAD, cases=None):
    """Worst landing error over the spread and the Q error cases, where it falls, and the least
    margin of the binding rows over the same landings."""
    cases = cases or q_cases()
    found = (0.0, None, None)
    least = 1.0
    for scale in scales(spread):
        for label, q_error in cases:
            chosen = land(scale, fixed, unit, q_error)
            least = min(least, chosen.margin)
            if chosen.error > found[0]:
                found = (chosen.error, scale, label)
    return (*found, least)


def ranges(fixed, unit):
    """Trim range up (code 000) and down (code 111) against the mid code 011, for a Butterworth part."""
    mid = response(1, (3, 3), fixed, unit)[0]
    return response(1, (0, 0), fixed, unit)[0] / mid - 1, 1 - response(1, (7, 7), fixed, unit)[0] / mid


def table(fixed, unit, spread, out):
    out.write("| untrimmed f0 | Q errors | code | f0 (MHz) | error | peaking (dB) | at 40 MHz (dB) | margin |\n")
    out.write("|---:|---:|---:|---:|---:|---:|---:|---:|\n")
    for scale in scales(spread, 0.02):
        for label, q_error in q_cases():
            chosen = land(scale, fixed, unit, q_error)
            out.write(f"| {100 * (scale - 1):+.0f}% | {label} | {chosen.code[0]}{chosen.code[1]} "
                      f"| {chosen.f0 / 1e6:.2f} | {100 * chosen.error:.2f}% | {chosen.peak_db:.2f} "
                      f"| {chosen.atten_db:.1f} | {chosen.margin:.2f} |\n")


def choice(spread, out):
    out.write("| a | r | range up | range down | worst landing | at f0, Q error | least margin |\n")
    out.write("|---:|---:|---:|---:|---:|---:|---:|\n")
    for fixed in (0.70, 0.71, 0.72, 0.73, 0.74, 0.75, 0.76):
        for unit in (0.085, 0.09, 0.095, 0.10):
            up, down = ranges(fixed, unit)
            error, scale, label, least = worst(fixed, unit, spread)
            out.write(f"| {fixed:.2f} | {unit:.3f} | {100 * up:.1f}% | {100 * down:.1f}% | {100 * error:.2f}% "
                      f"| {100 * (scale - 1):+.1f}%, {label} | {least:.3f} |\n")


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
        error, scale, label, least = worst(args.fixed, args.unit, spread)
        out.write(f"worst_landing_pct = {100 * error:.4g}\n")
        out.write(f"worst_scale_pct = {100 * (scale - 1):.4g}\n")
        out.write(f"least_margin = {least:.4g}\n")
        return 0
    out.write("<!-- Generated by python3 -m penlow.landing; do not edit by hand. -->\n\n")
    planes = "; ".join(f"{corner} {100 * e0:+.2f}% {100 * e1:+.2f}%/T1 {100 * e2:+.2f}%/T2" for corner, (e0, e1, e2) in Q_PLANES.items())
    band = ", ".join(f"{100 * offset:+.0f}%" for offset in Q_BAND)
    out.write(f"Landing over an untrimmed spread of {100 * spread[0]:+.1f}% to {100 * spread[1]:+.1f}% "
              f"with the Q error of each code on the plane that each corner's trim ladder measured ({planes}, "
              f"about the mid code), moved by {band}, from the ideal biquad and the search's own choice rule. "
              "The margin is the least of the binding rows' margins (f0, peaking, attenuation at 40 MHz), "
              "each as a share of its window.\n\n")
    out.write("Fractions a and r against the worst landing and the least margin:\n\n")
    choice(spread, out)
    error, scale, label, least = worst(args.fixed, args.unit, spread)
    out.write(f"\nLandings at a = {args.fixed}, r = {args.unit} (worst {100 * error:.2f}% at "
              f"{100 * (scale - 1):+.1f}%, Q errors {label}, least margin {least:.3f}):\n\n")
    table(args.fixed, args.unit, spread, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
