* penlow stab: damping OTA in unity feedback, Tian probe, code 000 load
* ----------------------------------------------------------------------------
* stab.sp    Damping OTA phase margin, loaded as in the core
* ----------------------------------------------------------------------------

.param vdd=1.2
.include ../spice/penlow_core.spice

* ----------------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vcm  cm   0 dc 0.7
rref cm   vref 200
xw_vref vref 0 cparasitic c=25f
xbias vbn vdd 0 bias

* ----------------------------------------------------------------------------
* Damping OTA with the loop broken between out and its inn
* ----------------------------------------------------------------------------
* va and vb sense the currents on either side of the break; vi injects a
* voltage and ii a current, one at a time.
xgd vref fb out vbn vdd 0 ota ldeg={ldeg_gd}
va  out  side_a dc 0
vi  side_b side_a dc 0 ac 0
ii  0    side_a dc 0 ac 0
vb  side_b fb dc 0

* ----------------------------------------------------------------------------
* Everything else that the core hangs on out, trim word at 000
* ----------------------------------------------------------------------------
xload out 0 cap_cmim w=25.75u l=25.75u
xc2   out 0 cap_cmim w={c2_side} l={c2_side}
xw_out out 0 cparasitic c=30f
xa2   out t2_0 t2_1 t2_2 0 trim_array
rt2_0 t2_0 0 1k
rt2_1 t2_1 0 1k
rt2_2 t2_2 0 1k
* g1 drives out from n1, g2 senses out into n1; n1 is held at 0.7 V here
xg1 vref vref out vbn vdd 0 ota
xg2 vref out  n1  vbn vdd 0 ota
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
