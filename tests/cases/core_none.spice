* ----------------------------------------------------------------------------
* core_none.spice    Core whose transconductors are no OTA cell
* ----------------------------------------------------------------------------

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss
xg0 vin  vref n1  vbn vdd vss ota_model
xg1 n1   vref out vbn vdd vss ota_model
xc1  n1 vss cap_cmim w=42u l=42u
xc2  out vss cap_cmim w=12u l=12u
.ends penlow_core
