* ----------------------------------------------------------------------------
* penlow_core.spice    Penlow biquad core, five OTAs and trim arrays
* ----------------------------------------------------------------------------
* The fixed MIMs here and the damping resistor length in ota_gd.spice are
* the output of `make absorb` at tt: node wiring from the extracted core
* (n1 191.3 fF, out 135.8 fF), Gm 180.8 uS, Go 0.53 uS, Co 26.8 fF and
* Ci 19.1 fF from the OTA schematic, tau 1408 ps from the drawn OTA, and
* a = 0.73, r = 0.09 from the landing table. g1 is two OTAs, so C1 is
* 8 pF nominal. C1 fixed 5435 fF, C2 fixed 175 fF, gd 189.8 uS. The core
* is drawn by layout/penlow_core.tcl, so it carries no estimated wire loads.

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss

* ----------------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------------
xg0 vin  vref n1  vbn vdd vss ota
* g1 is two OTAs in parallel, so n1 moves half as far as out
xg1  n1   vref out vbn vdd vss ota
xg1b n1   vref out vbn vdd vss ota
xg2 vref out  n1  vbn vdd vss ota
* damping OTA as a grounded resistor, gd solved for Q with the OTA delay
xgd vref out  out vbn vdd vss ota_gd

* ----------------------------------------------------------------------------
* Node n1, 8 pF nominal
* ----------------------------------------------------------------------------
* a C1 less Co(g0), Co(g2), Ci of both halves of g1 and wire
xc1  n1 vss cap_cmim w=60.138u l=60.138u
* four arrays on T1 make a unit of 4 x 180 fF
xa1a n1 t1_0 t1_1 t1_2 vss trim_array
xa1b n1 t1_0 t1_1 t1_2 vss trim_array
xa1c n1 t1_0 t1_1 t1_2 vss trim_array
xa1d n1 t1_0 t1_1 t1_2 vss trim_array

* ----------------------------------------------------------------------------
* Node out, 2 pF nominal with the 1 pF ADC load outside
* ----------------------------------------------------------------------------
* a C2 less the load, Co of g1 and gd, Ci(gd), Ci(g2) and wire
xc2  out vss cap_cmim w=10.750u l=10.750u
xa2  out t2_0 t2_1 t2_2 vss trim_array

.ends penlow_core
