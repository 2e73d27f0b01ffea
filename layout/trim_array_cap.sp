* trim_array_cap: capacitance at top of one trim array, 10 MHz, tt
* ----------------------------------------------------------------------------
* trim_array_cap.sp    Array capacitance at codes 111 and 000
* ----------------------------------------------------------------------------
* Run by hand in a folder holding this deck, the kit's .spiceinit (with
* PDK=ihp-sg13g2 set) and the netlist under test named trim_array.spice,
* either build/extracted/trim_array.spice or build/netlist/trim_array.spice.

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include trim_array.spice
.temp 27

* ----------------------------------------------------------------------------
* Array, driven at top from the node's DC level
* ----------------------------------------------------------------------------
vtop top 0 dc 0.7 ac 1
vb0  b0  0 dc {vdd}
vb1  b1  0 dc {vdd}
vb2  b2  0 dc {vdd}
xarray top b0 b1 b2 0 trim_array

.control
set num_threads=1

* Code 111
ac lin 1 10meg 10meg
let c111_ff = -imag(i(vtop)) / (2 * pi * 10e6) * 1e15
echo "c111_ff = $&c111_ff"

* Code 000
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
ac lin 1 10meg 10meg
let c000_ff = -imag(i(vtop)) / (2 * pi * 10e6) * 1e15
let unit_ff = (ac1.c111_ff - c000_ff) / 7
echo "c000_ff = $&c000_ff"
echo "unit_step_ff = $&unit_ff"
.endc

.end
