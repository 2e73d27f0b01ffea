# ----------------------------------------------------------------------------
# tian.py    Phase margin from the stab bench's loop gain
# ----------------------------------------------------------------------------

import numpy as np

from . import absorb, bench, fixture, measure, ngspice


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain T (the closed loop is 1/(1+T))."""
    frequency, loop = measure._checked(frequency, loop)
    measure._frequencies(frequency)
    level = measure.gain_db(loop)
    if loop[0].real <= 0:
        raise measure.MeasureError("the loop gain is not positive at the first frequency, so the feedback is not negative")
    if level[0] <= 0:
        raise measure.MeasureError("the loop gain is under 1 at the first frequency")
    below = np.nonzero(level <= 0)[0]
    if len(below) == 0:
        raise measure.MeasureError("the loop gain never falls to 1 inside the sweep")
    upper = below[0]
    lower = upper - 1
    share = level[lower] / (level[lower] - level[upper])
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    crossing = np.exp(np.log(frequency[lower]) + share * np.log(frequency[upper] / frequency[lower]))
    angle = phase[lower] + share * (phase[upper] - phase[lower])
    return float(crossing), float(180 + np.degrees(angle))


def core_values(core):
    """Size of the fixed MIM on out, from the core netlist."""
    for line in absorb.subcircuit(core, "penlow_core"):
        words = line.split()
        fields = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0] == "xc2" and "w" in fields and "l" in fields:
            return {"c2_w": fields["w"], "c2_l": fields["l"]}
    raise absorb.AbsorbError(f"{core} holds no size for xc2")


DECK = """* penlow stab: damping OTA in unity feedback, Tian probe, code 000 load
.include "{header}"
.include "{netlist}"
.options method=gear reltol=1e-4

* supply, reference and bias
vdd  vdd  0 dc {vdd}
vcm  cm   0 dc 0.7
rref cm   vref 200
xbias vdd vbn vdd 0 bias

* damping OTA, loop broken between out and its inn
* va and vb sense the currents on either side of the break; vi injects a voltage and ii a current.
xgd vref fb out vbn vdd 0 ota_gd
va  out  side_a dc 0
vi  side_b side_a dc 0 ac 0
ii  0    side_a dc 0 ac 0
vb  side_b fb dc 0

* all else that the core hangs on out, trim word at 000
xload out 0 cap_cmim w=25.75u l=25.75u
xc2   out 0 cap_cmim w={c2_w} l={c2_l}
cwire out 0 {wire_out:.4g}
xa2   out t2_0 t2_1 t2_2 0 trim_array
rt2_0 t2_0 0 1k
rt2_1 t2_1 0 1k
rt2_2 t2_2 0 1k
* g1's two halves drive out from n1, g2 senses out into n1; n1 is held at 0.7 V here
xg1  vref vref out vbn vdd 0 ota
xg1b vref vref out vbn vdd 0 ota
xg2  vref out  n1  vbn vdd 0 ota
vn1 n1 0 dc 0.7

.control
set num_threads=1
save v(side_a) v(side_b) i(va) i(vb)
alter vi acmag = 1
ac dec 50 100k 2g
alter vi acmag = 0
alter ii acmag = 1
ac dec 50 100k 2g
let tv = -ac1.v(side_a) / ac1.v(side_b)
let ti = -ac2.i(va) / ac2.i(vb)
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop.txt loop
.endc
.end
"""


def main():
    environment = ngspice.environment()
    try:
        values = core_values(fixture.ROOT / "spice" / "penlow_core.spice")
        wire = absorb.node_parasitics(environment["SIGNOFF_NETLIST"], "penlow_core", ["out"])["out"]
    except absorb.AbsorbError as error:
        raise ngspice.SimulationError(str(error)) from None
    deck = DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                       vdd=environment["SIGNOFF_VDD"], wire_out=wire, **values)
    folder = environment["SIGNOFF_DIR"]
    ngspice.run(deck, folder, "stab")
    frequency, loop = ngspice.read_complex(f"{folder}/loop.txt")
    crossing, margin = phase_margin(frequency, loop)
    return {"unity_mhz": crossing / 1e6, "pm_deg": margin}


if __name__ == "__main__":
    bench.entry("stab", main)
