* ----------------------------------------------------------------------------
* penlow_core.spice    Penlow biquad core, five OTAs and trim arrays
* ----------------------------------------------------------------------------
* The fixed MIMs here and the damping resistor length in ota_gd.spice are
* the output of `make absorb` at tt: node wiring from the extracted core
* (n1 126.0 fF, out 120.5 fF), Gm 180.1 uS, Go 0.41 uS, Co 25.8 fF and
* Ci 19.0 fF from the OTA schematic, tau 933 ps from the drawn OTA, and
* a = 0.73, r = 0.09 from the landing table. C1 fixed 2662 fF, C2 fixed
* 219 fF, gd 186.5 uS. The core is drawn by layout/penlow_core.tcl, so it
* carries no estimated wire loads.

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
* a C1 less Co(g0), Co(g2), Ci(g1) and wire
xc1  n1 vss cap_cmim w=60.5u l=60.5u
* four arrays on T1 make a unit of 4 x 180 fF
xa1a n1 t1_0 t1_1 t1_2 vss trim_array
xa1b n1 t1_0 t1_1 t1_2 vss trim_array
xa1c n1 t1_0 t1_1 t1_2 vss trim_array
xa1d n1 t1_0 t1_1 t1_2 vss trim_array

* ----------------------------------------------------------------------------
* Node out, 2 pF nominal with the 1 pF ADC load outside
* ----------------------------------------------------------------------------
* a C2 less the load, Co(g1), Co(gd), Ci(gd), Ci(g2) and wire
xc2  out vss cap_cmim w=12.038u l=12.038u
xa2  out t2_0 t2_1 t2_2 vss trim_array

.ends penlow_core
