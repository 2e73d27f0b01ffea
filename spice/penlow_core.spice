* ----------------------------------------------------------------------------
* penlow_core.spice    Penlow biquad core, four OTAs and trim arrays
* ----------------------------------------------------------------------------
* The fixed MIMs and the damping resistor length are the output of
* `make absorb`: the ota_char bench at tt on the schematic (Gm 177.9 uS,
* Go 0.39 uS, Co 21.4 fF, Ci 20.1 fF) and the wire loads below, through
* python3 -m penlow.absorb with a = 0.74 and r = 0.095 from the landing
* table. C1 fixed 2845 fF, C2 fixed 355 fF, gd 176.7 uS.

.param ldeg_gd = 20.559u
.param c1_side = 43.495u
.param c2_side = 15.327u

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss

* ----------------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------------
xg0 vin  vref n1  vbn vdd vss ota
xg1 n1   vref out vbn vdd vss ota
xg2 vref out  n1  vbn vdd vss ota
* damping OTA as a grounded resistor, gd = g - G2 - G1 C2/C1
xgd vref out  out vbn vdd vss ota ldeg={ldeg_gd}

* ----------------------------------------------------------------------------
* Node n1, 4 pF nominal
* ----------------------------------------------------------------------------
* a C1 less Co(g0), Co(g2), Ci(g1) and wire
xc1  n1 vss cap_cmim w={c1_side} l={c1_side}
* two arrays on T1 make a unit of 2 x 190 fF
xa1a n1 t1_0 t1_1 t1_2 vss trim_array
xa1b n1 t1_0 t1_1 t1_2 vss trim_array

* ----------------------------------------------------------------------------
* Node out, 2 pF nominal with the 1 pF ADC load outside
* ----------------------------------------------------------------------------
* a C2 less the load, Co(g1), Co(gd), Ci(gd), Ci(g2) and wire
xc2  out vss cap_cmim w={c2_side} l={c2_side}
xa2  out t2_0 t2_1 t2_2 vss trim_array

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* n1 and out each run about 300 um of Metal2 to Metal4 over three OTAs and
* the capacitor grid; vref and vbn reach all four OTAs.
xw_n1   n1   vss cparasitic c=30f
xw_out  out  vss cparasitic c=30f
xw_vref vref vss cparasitic c=25f
xw_vin  vin  vss cparasitic c=10f
xw_vbn  vbn  vss cparasitic c=20f
xw_cc   n1   out cparasitic c=2f

.ends penlow_core
