* ----------------------------------------------------------------------------
* penlow_core.spice    Penlow biquad core, four OTAs and trim arrays
* ----------------------------------------------------------------------------
* The fixed MIMs and the damping resistor length are the output of
* `make absorb`: the ota_char bench at tt on the schematic (Gm 177.9 uS,
* Go 0.41 uS, Co 11.1 fF, Ci 32.2 fF, tau 789 ps) and the wire loads below,
* through python3 -m penlow.absorb with a = 0.74 and r = 0.095 from the
* landing table. C1 fixed 2853 fF, C2 fixed 351 fF, gd 182.9 uS.

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss

* ----------------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------------
xg0 vin  vref n1  vbn vdd vss ota
xg1 n1   vref out vbn vdd vss ota
xg2 vref out  n1  vbn vdd vss ota
* damping OTA as a grounded resistor, gd solved for Q with the OTA delay
xgd vref out  out vbn vdd vss ota_gd

* ----------------------------------------------------------------------------
* Node n1, 4 pF nominal
* ----------------------------------------------------------------------------
* a C1 less Co(g0), Co(g2), Ci(g1) and wire
xc1  n1 vss cap_cmim w=43.560u l=43.560u
* two arrays on T1 make a unit of 2 x 190 fF
xa1a n1 t1_0 t1_1 t1_2 vss trim_array
xa1b n1 t1_0 t1_1 t1_2 vss trim_array

* ----------------------------------------------------------------------------
* Node out, 2 pF nominal with the 1 pF ADC load outside
* ----------------------------------------------------------------------------
* a C2 less the load, Co(g1), Co(gd), Ci(gd), Ci(g2) and wire
xc2  out vss cap_cmim w=15.249u l=15.249u
xa2  out t2_0 t2_1 t2_2 vss trim_array

.ends penlow_core
