* penlow bias_startup: bias alone from a supply ramp and from its zero-current state
* ----------------------------------------------------------------------------
* bias_startup.sp    Bias start-up, loaded by the tails it drives
* ----------------------------------------------------------------------------
* Copy a powers up from a 1 us ramp. Copy b has vdd up from the start and is
* held at zero current by two switches, which open at 20 ns. vsense_a and
* vsense_b carry each bias cell's own supply current. Each copy drives the
* gates that vbn drives in the filter's five OTAs: ten tails, five bleed and
* five cascode-column sinks, with their drains at their working levels.

.param vdd=1.2

* ----------------------------------------------------------------------------
* Copy a, supply ramp
* ----------------------------------------------------------------------------
vdd_a     vdd_a 0 pwl(0 0 1u {vdd})
vsense_a  vdd_a bias_supply_a dc 0
xbias_a   vdd_a vbn_a bias_supply_a 0 bias
vtail_a   tail_a 0 dc 0.3
vsink_a   sink_a 0 dc 0.5
xt0_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt1_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt2_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt3_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt4_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt5_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt6_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt7_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt8_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt9_a     tail_a vbn_a 0 0 sg13_lv_nmos w=8u l=1u ng=4
xs0_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs1_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs2_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs3_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs4_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=1u ng=1
xc0_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc1_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc2_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc3_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc4_a     sink_a vbn_a 0 0 sg13_lv_nmos w=2u l=8u ng=1

* ----------------------------------------------------------------------------
* Copy b, held at zero current
* ----------------------------------------------------------------------------
vdd_b     vdd_b 0 dc {vdd}
vsense_b  vdd_b bias_supply_b dc 0
xbias_b   vdd_b vbn_b bias_supply_b 0 bias
vtail_b   tail_b 0 dc 0.3
vsink_b   sink_b 0 dc 0.5
xt0_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt1_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt2_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt3_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt4_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt5_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt6_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt7_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt8_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt9_b     tail_b vbn_b 0 0 sg13_lv_nmos w=8u l=1u ng=4
xs0_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs1_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs2_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs3_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs4_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
xc0_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc1_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc2_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc3_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc4_b     sink_b vbn_b 0 0 sg13_lv_nmos w=2u l=8u ng=1

* Zero-current state: vbn down, PMOS mirror gate at vdd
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
