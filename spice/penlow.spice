* ----------------------------------------------------------------------------
* penlow.spice    Penlow top level, core and bias
* ----------------------------------------------------------------------------

.subckt penlow vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 en vdd vss
xbias en vbn vdd vss bias
xcore vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss penlow_core
.ends penlow
