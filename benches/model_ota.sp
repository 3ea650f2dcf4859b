* Litaf model blocks: DC gain and input capacitance of ota and ota_sum at the quiescent point

* The stages of the ota bench. At 1 MHz the 1 Tohm resistors carry current set by the source
* alone, so the input node's voltage gives the capacitance that a summing node sees.
.include $ROOT/benches/ota_stage.inc

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias

* CMFB clocks held in phase 1
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* stage input: common mode 2 vcmi - vcmo, and a differential AC drive
bsrc src 0 v = 2 * v(vcmi) - v(vcmo)
vswp swp src dc 0 ac 0.5
vswn swn src dc 0 ac -0.5

xgain swp swn gp gn vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xgain_sum swp swn gsp gsn vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage

.control
op
ac lin 1 1e-3 1e-3
let gain = mag((v(gp) - v(gn)) / (v(xgain.inp) - v(xgain.inn)))
let gain_sum = mag((v(gsp) - v(gsn)) / (v(xgain_sum.inp) - v(xgain_sum.inn)))
echo "ota_gain = $&gain"
echo "ota_sum_gain = $&gain_sum"

* capacitance of each input node, from the current into it over j omega v, mean of both sides
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let into_inn = (v(swp) - v(xgain.inn) + v(gp) - v(xgain.inn)) / 1e12
let into_inp = (v(swn) - v(xgain.inp) + v(gn) - v(xgain.inp)) / 1e12
let input_c = 1e15 * real(into_inn / (j(omega) * v(xgain.inn)) + into_inp / (j(omega) * v(xgain.inp))) / 2
let into_inn = (v(swp) - v(xgain_sum.inn) + v(gsp) - v(xgain_sum.inn)) / 1e12
let into_inp = (v(swn) - v(xgain_sum.inp) + v(gsn) - v(xgain_sum.inp)) / 1e12
let input_c_sum = 1e15 * real(into_inn / (j(omega) * v(xgain_sum.inn)) + into_inp / (j(omega) * v(xgain_sum.inp))) / 2
echo "ota_input_ff = $&input_c"
echo "ota_sum_input_ff = $&input_c_sum"
.endc
