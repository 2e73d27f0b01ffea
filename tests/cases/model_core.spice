* ----------------------------------------------------------------------------
* model_core.spice    Core as designed, five OTAs, MIMs and arrays
* ----------------------------------------------------------------------------

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss
xg0 vin  vref n1  vbn vdd vss ota
xg1 n1   vref out vbn vdd vss ota
xg1b n1  vref out vbn vdd vss ota
xg2 vref out  n1  vbn vdd vss ota
xgd vref out  out vbn vdd vss ota_gd
xc1  n1 vss cap_cmim w=42u l=42u
xa1a n1 t1_0 t1_1 t1_2 vss trim_array
xa1b n1 t1_0 t1_1 t1_2 vss trim_array
xc2  out vss cap_cmim w=12u l=12u
xa2  out t2_0 t2_1 t2_2 vss trim_array
.ends penlow_core
