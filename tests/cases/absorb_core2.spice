* ----------------------------------------------------------------------------
* absorb_core2.spice    Core with g1 as two OTAs, absorption test
* ----------------------------------------------------------------------------
* n1 carries 30 fF of wire load, 5 fF of extracted capacitance and 2 fF to out;
* out carries 40 fF of wire load and the same 2 fF. The cap_cmim devices are
* designed capacitors and must not count. g1 is xg1 and xg1b, and n1 holds
* four trim arrays, out one.

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss
xg0 vin  vref n1  vbn vdd vss ota
xg1  n1   vref out vbn vdd vss ota
xg1b n1   vref out vbn vdd vss ota
xg2 vref out  n1  vbn vdd vss ota
xgd vref out  out vbn vdd vss ota ldeg=11u
xc1 n1  vss cap_cmim w=41u l=41u
xa1a n1 t1_0 t1_1 t1_2 vss trim_array
xa1b n1 t1_0 t1_1 t1_2 vss trim_array
xa1c n1 t1_0 t1_1 t1_2 vss trim_array
xa1d n1 t1_0 t1_1 t1_2 vss trim_array
xa2 out t2_0 t2_1 t2_2 vss trim_array
xc2 out vss cap_cmim w=12u l=12u
xw_n1  n1  vss cparasitic c=30f
c_n1   n1  vss 5f
xw_out out vss cparasitic c=40f
xw_cc  n1  out cparasitic c=2f
xw_vin vin vss cparasitic c=10f
.ends penlow_core
