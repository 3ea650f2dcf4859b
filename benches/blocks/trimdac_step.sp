* trim DAC output step against code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* include
.include ip/trimdac.spice

* options
* The switch edges carry most of the charge, so tighten the tolerances to keep
* the integrated current within 0.01 fC of the true plate charge.
.option num_threads=1 reltol=1e-4 chgtol=1e-18

* parameters
.param vdd=1.8
.temp 27
.param tr=0.5n
.param cf=212f
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

* sources
vdd vdd 0 {vdd}
vcmo vcmo 0 {vdd/2}
vcmi vcmi 0 {5*vdd/9}
vtrh vtrh 0 {vdd*(0.5 + 0.0583)}
vtrl vtrl 0 {vdd*(0.5 - 0.0583)}

* clocks
vph1 ph1s 0 pulse(0 {vdd} 0 {tr} {tr} 116.5n 250n)
vph1b ph1bs 0 pulse({vdd} 0 0 {tr} {tr} 116.5n 250n)
vph1e ph1es 0 pulse(0 {vdd} 0 {tr} {tr} 113.5n 250n)
vph1eb ph1ebs 0 pulse({vdd} 0 0 {tr} {tr} 113.5n 250n)
vph2 ph2s 0 pulse(0 {vdd} 125n {tr} {tr} 116.5n 250n)
vph2b ph2bs 0 pulse({vdd} 0 125n {tr} {tr} 116.5n 250n)
vph2e ph2es 0 pulse(0 {vdd} 125n {tr} {tr} 113.5n 250n)
vph2eb ph2ebs 0 pulse({vdd} 0 125n {tr} {tr} 113.5n 250n)
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph1e ph1es ph1e 50
rph1eb ph1ebs ph1eb 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50
rph2e ph2es ph2e 50
rph2eb ph2ebs ph2eb 50

* trim code
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vt3 t3 0 {vdd*bit3}
vt4 t4 0 {vdd*bit4}
vt5 t5 0 {vdd*bit5}

* virtual grounds, current counted as charge into the summing node
vsump sump vcmi 0
vsumn sumn vcmi 0

* device under test
xdut t0 t1 t2 t3 t4 t5 sump sumn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcmo vcmi vtrh vtrl vdd 0 trimdac

* saved nodes
.save i(vsump) i(vsumn) vdd

* control
* The charge is taken over the third cycle, from the opening of the common-plate
* reset (ph1e) to the end of ph2, as the summer sees it at its sampling instant.
* The settling error compares that with the charge 30 ns into ph2 at code 63.
.control
let out = vector(64)
let settle = vector(2)
foreach code 0 31 32 63
  let bits = $code
  let k = 0
  while k < 6
    let b = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    alterparam bit$&k = $&b
    let k = k + 1
  end
  reset
  tran 0.1n 750n 0 0.2n
  meas tran qp integ i(vsump) from=615n to=741n
  meas tran qn integ i(vsumn) from=615n to=741n
  let out_mv = 1e3*(qp - qn)/212e-15
  echo "out_mv_code$code = $&out_mv"
  let out[$code] = out_mv
  meas tran qp_early integ i(vsump) from=615n to=655n
  meas tran qn_early integ i(vsumn) from=615n to=655n
  let settle[0] = 1e3*(qp_early - qn_early)/212e-15 - out_mv
  destroy
end
let lsb_mv = (out[63] - out[0])/63
let mid_lsb_mv = out[32] - out[31]
let settle_err_lsb = abs(settle[0])/lsb_mv
let range_mv = out[63] - out[0]
let range_low_mv = out[0]
let range_high_mv = out[63]
echo "lsb_mv = $&lsb_mv"
echo "mid_step_mv = $&mid_lsb_mv"
echo "settle_err_lsb = $&settle_err_lsb"
echo "range_mv = $&range_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
.endc
.end
