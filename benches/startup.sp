* penlow startup: bias from a supply ramp and from its zero-current state
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up, two copies of the whole circuit
* ----------------------------------------------------------------------------
* Copy a powers up from a 1 us ramp. Copy b has vdd up from the start and its
* bias held at zero current by two switches, which open at 20 ns. vsense_a and
* vsense_b carry each bias cell's own supply current. en is tied to each copy's
* own vdd.

.param vdd=1.2

* ----------------------------------------------------------------------------
* Bench reference, shared
* ----------------------------------------------------------------------------
vcm cm 0 dc 0.7

* ----------------------------------------------------------------------------
* Copy a, supply ramp
* ----------------------------------------------------------------------------
vdd_a     vdd_a 0 pwl(0 0 1u {vdd})
vsense_a  vdd_a bias_supply_a dc 0
xbias_a   vdd_a vbn_a bias_supply_a 0 bias
xcore_a   vin_a vref_a out_a t1_0_a t1_1_a t1_2_a t2_0_a t2_1_a t2_2_a vbn_a vdd_a 0 penlow_core
rsig_a    cm vin_a 200
rref_a    cm vref_a 200
rt1_0_a   t1_0_a 0 1k
rt1_1_a   t1_1_a 0 1k
rt1_2_a   t1_2_a vdd_a 1k
rt2_0_a   t2_0_a 0 1k
rt2_1_a   t2_1_a 0 1k
rt2_2_a   t2_2_a vdd_a 1k
xload_a   out_a 0 cap_cmim w=25.75u l=25.75u

* ----------------------------------------------------------------------------
* Copy b, bias held at zero current
* ----------------------------------------------------------------------------
vdd_b     vdd_b 0 dc {vdd}
vsense_b  vdd_b bias_supply_b dc 0
xbias_b   vdd_b vbn_b bias_supply_b 0 bias
xcore_b   vin_b vref_b out_b t1_0_b t1_1_b t1_2_b t2_0_b t2_1_b t2_2_b vbn_b vdd_b 0 penlow_core
rsig_b    cm vin_b 200
rref_b    cm vref_b 200
rt1_0_b   t1_0_b 0 1k
rt1_1_b   t1_1_b 0 1k
rt1_2_b   t1_2_b vdd_b 1k
rt2_0_b   t2_0_b 0 1k
rt2_1_b   t2_1_b 0 1k
rt2_2_b   t2_2_b vdd_b 1k
xload_b   out_b 0 cap_cmim w=25.75u l=25.75u

* Zero-current state: NMOS gates down, PMOS mirror gate at vdd. Switches hold
* it in the operating point itself, which .ic did not do everywhere: at ss,
* 1.32 V, 0 C the held operating point failed and ngspice fell back to the
* live one.
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
vhold     hold 0 pwl(0 1 20n 1 21n 0)
shold_n   vbn_b 0 hold 0 hold
shold_p   xbias_b.vp vdd_b hold 0 hold

.control
set num_threads=1
save i(vsense_a) i(vsense_b)
tran 5n 30u 0 20n
wrdata bias.txt i(vsense_a) i(vsense_b)
.endc
.end
