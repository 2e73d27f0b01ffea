* penlow ota_char: block testbench of one OTA
* ----------------------------------------------------------------------------
* ota_char.sp    Block characterization of the ota cell
* ----------------------------------------------------------------------------

.param vdd=1.2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

* ----------------------------------------------------------------------------
* Bias, as in the filter
* ----------------------------------------------------------------------------
vsense vdd  bias_supply  dc 0
xbias  vdd  vbn  bias_supply  vss  bias

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vinp  inp  0  dc 0.7  ac 1
vinn  inn  0  dc 0.7
vout  out  0  dc 0.7
xdut  inp  inn  out  vbn  vdd  vss  ota

.control
set num_threads=1

* operating point
op
let idd_ua = -i(vdd)*1e6
if idd_ua > 60
  echo "idd_ua = $&idd_ua"
else
  echo "idd_ua = failed"
end

* transconductance, delay and input capacitance
ac dec 1 100k 10meg
if length(frequency) = 3
  let w10    = 2*pi*frequency[2]
  let ygm    = i(vout)
  let yin    = -i(vinp)
  let gm_us  = real(ygm[0])*1e6
  let tau_ps = -ph(ygm[2])/w10*1e12
  let ci_ff  = imag(yin[2])/w10*1e15
  echo "gm_us = $&gm_us"
  echo "tau_ps = $&tau_ps"
  echo "ci_ff = $&ci_ff"
else
  echo "gm_us = failed"
  echo "tau_ps = failed"
  echo "ci_ff = failed"
end

* output admittance
alter vinp acmag=0
alter vout acmag=1
ac dec 1 100k 10meg
if length(frequency) = 3
  let w10   = 2*pi*frequency[2]
  let yout  = -i(vout)
  let go_us = real(yout[0])*1e6
  let co_ff = imag(yout[2])/w10*1e15
  echo "go_us = $&go_us"
  echo "co_ff = $&co_ff"
else
  echo "go_us = failed"
  echo "co_ff = failed"
end
alter vout acmag=0

* third-order coefficient
* The grid is symmetric about 0.7 V, so the odd terms of a cubic fit separate
* from the even ones and follow from two normal equations.
dc vinp 0.6 0.8 5m
if length(v(inp)) = 41
  let vd  = v(inp) - 0.7
  let io  = i(vout)
  let s2  = mean(vd^2)
  let s4  = mean(vd^4)
  let s6  = mean(vd^6)
  let t1  = mean(vd*io)
  let t3  = mean(vd^3*io)
  let det = s2*s6 - s4*s4
  let gm3 = (s2*t3 - s4*t1)/det*1e6
  echo "gm3 = $&gm3"
else
  echo "gm3 = failed"
end
.endc

.end
