* bias ladder taps under the trim DAC load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* include
.include ip/bias.spice
.include ip/trimdac.spice

* options
.option num_threads=1

* parameters
.param vdd=1.8
.temp 27
.param tr=0.5n

* sources
vdd vdd 0 {vdd}
iref vdd iref 10u
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 0
vsum sum vcmi 0

* clocks
vph1 ph1s 0 pulse(0 {vdd} 0 {tr} {tr} 116.5n 250n)
vph1b ph1bs 0 pulse({vdd} 0 0 {tr} {tr} 116.5n 250n)
vph1e ph1es 0 pulse(0 {vdd} 0 {tr} {tr} 113.5n 250n)
vph1eb ph1ebs 0 pulse({vdd} 0 0 {tr} {tr} 113.5n 250n)
vph2 ph2s 0 pulse(0 {vdd} 125n {tr} {tr} 116.5n 250n)
vph2b ph2bs 0 pulse({vdd} 0 125n {tr} {tr} 116.5n 250n)
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph1e ph1es ph1e 50
rph1eb ph1ebs ph1eb 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50

* device under test
xdut iref vbn vcn vbp vcp vcmo vcmi vtrh vtrl vdd 0 bias
* the summing nodes sit at vcmi from the bias block itself
xdac t0 t1 t2 t3 t4 t5 sum sum ph1 ph1b ph1e ph1eb ph2 ph2b vcmo vcmi vtrh vtrl vdd 0 trimdac

* saved nodes
.save vdd vcmo vcmi vtrh vtrl

* control
* The trim span is taken at the end of ph2, where the summer samples it.
.control
op
let vtrh0 = v(vtrh)
let vtrl0 = v(vtrl)
let vcmo0 = v(vcmo)
let vcmi0 = v(vcmi)
tran 0.2n 5u 0 0.5n
meas tran vtrh_avg avg v(vtrh) from=4.5u to=5u
meas tran vtrl_avg avg v(vtrl) from=4.5u to=5u
meas tran vcmo_avg avg v(vcmo) from=4.5u to=5u
meas tran vcmi_avg avg v(vcmi) from=4.5u to=5u
meas tran vtrh_ripple pp v(vtrh) from=4.5u to=5u
meas tran vtrh_end find v(vtrh) at=4.741u
meas tran vtrl_end find v(vtrl) at=4.741u
let vtrh_shift_mv = 1e3*(vtrh_avg - op1.vtrh0)
let vtrl_shift_mv = 1e3*(vtrl_avg - op1.vtrl0)
let vcmo_shift_mv = 1e3*(vcmo_avg - op1.vcmo0)
let vcmi_shift_mv = 1e3*(vcmi_avg - op1.vcmi0)
let trim_span_error_pct = 100*((vtrh_end - vtrl_end)/(op1.vtrh0 - op1.vtrl0) - 1)
let vtrh_ripple_mv = 1e3*vtrh_ripple
echo "vtrh_shift_mv = $&vtrh_shift_mv"
echo "vtrl_shift_mv = $&vtrl_shift_mv"
echo "vcmo_shift_mv = $&vcmo_shift_mv"
echo "vcmi_shift_mv = $&vcmi_shift_mv"
echo "vtrh_ripple_mv = $&vtrh_ripple_mv"
echo "trim_span_error_pct = $&trim_span_error_pct"
.endc
.end
