* penlow bias_supply: tail current over the supply range, and off current
* ----------------------------------------------------------------------------
* bias_supply.sp    Tail current against the supply, bias alone
* ----------------------------------------------------------------------------
* The bias starts from a ramp to the corner's supply, then the supply steps
* to 1.2, 1.14 and 1.32 V and back, and en falls at 17 us. The tail current
* is one of the ten tail sources on vbn (five OTAs), drains at their working 0.3 V.

.param vdd=1.2

vdd     vdd 0 pwl(0 0 1u {vdd} 5u {vdd} 5.5u 1.2 8u 1.2 8.5u 1.14 11u 1.14 11.5u 1.32 14u 1.32 14.5u {vdd})
ven     en 0 pwl(0 0 1u {vdd} 5u {vdd} 5.5u 1.2 8u 1.2 8.5u 1.14 11u 1.14 11.5u 1.32 14u 1.32 14.5u {vdd} 17u {vdd} 17.01u 0)
vsense  vdd bias_supply dc 0
xbias   en vbn bias_supply 0 bias
vtail   tail 0 dc 0.3
vsink   sink 0 dc 0.5
xt0     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt1     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt2     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt3     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt4     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt5     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt6     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt7     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt8     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xt9     tail vbn 0 0 sg13_lv_nmos w=8u l=1u ng=4
xs0     sink vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs1     sink vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs2     sink vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs3     sink vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs4     sink vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xc0     sink vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc1     sink vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc2     sink vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc3     sink vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1
xc4     sink vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1

.control
set num_threads=1
save i(vtail) i(vsense)
tran 10n 20u 0 10n
let tail = -i(vtail)/10
meas tran i120  avg tail from=7u  to=8u
meas tran i114  avg tail from=10u to=11u
meas tran i132  avg tail from=13u to=14u
meas tran ilive avg i(vsense) from=16u to=17u
meas tran ioff  avg i(vsense) from=19u to=20u
let itail_ua = i120*1e6
let itail_change_pct = 100*abs(i132 - i114)/i120
let bias_live_ua = ilive*1e6
let ioff_na = ioff*1e9
if itail_ua > 5
  echo "itail_ua = $&itail_ua"
  echo "itail_change_pct = $&itail_change_pct"
else
  echo "itail_ua = failed"
  echo "itail_change_pct = failed"
end
echo "bias_live_ua = $&bias_live_ua"
echo "ioff_na = $&ioff_na"
.endc
.end
