* Litaf draw of the four filter amplifiers: input offset and DC gain of OTA1 to OTA4

* Each amplifier is its own instance with its own mismatch, in the stage of benches/ota.sp.
* All four share one source at zero differential input, so the operating point gives the
* offsets and a 1 mHz AC run at that point gives the gains. At 1 MHz the 1 Tohm resistors
* carry current set by the source alone, so each input node's voltage gives the capacitance
* that a summing node sees.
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

* stage input: common mode 2 vcmi - vcmo, no differential DC
bsrc src 0 v = 2 * v(vcmi) - v(vcmo)
vswp swp src dc 0 ac 0.5
vswn swn src dc 0 ac -0.5

* OTA1 to OTA3, then OTA4
xota1 swp swn op1 on1 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xota2 swp swn op2 on2 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xota3 swp swn op3 on3 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xota4 swp swn op4 on4 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage

.control
op
foreach k 1 2 3 4
  let offset = 1e3 * (v(xota{$k}.inn) - v(xota{$k}.inp))
  echo "ota{$k}_offset_mv = $&offset"
end

ac lin 1 1e-3 1e-3
foreach k 1 2 3 4
  let gain = mag((v(op{$k}) - v(on{$k})) / (v(xota{$k}.inp) - v(xota{$k}.inn)))
  echo "ota{$k}_gain = $&gain"
end

* input capacitance, from the current into each input over j omega v, mean of both sides
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
foreach k 1 2 3 4
  let into_inn = (v(swp) - v(xota{$k}.inn) + v(op{$k}) - v(xota{$k}.inn)) / 1e12
  let into_inp = (v(swn) - v(xota{$k}.inp) + v(on{$k}) - v(xota{$k}.inp)) / 1e12
  let input_c = 1e15 * real(into_inn / (j(omega) * v(xota{$k}.inn)) + into_inp / (j(omega) * v(xota{$k}.inp))) / 2
  echo "ota{$k}_input_ff = $&input_c"
end
.endc
.end
