* Litaf drawn OTAs: least DC gain of ota and ota_sum across +-0.26 V a side

* Each cell is an inverting stage of gain -1 through 1 Tohm resistors, as in benches/ota.sp,
* with its inputs at vcmi. The CMFB cell is left out: the control node gets the bench-only
* DC path of 10 Mohm from out_cm - vcmo + vcmr, where the switched-capacitor CMFB holds it.

.include $ROOT/ip/bias.spice

.subckt gain_stage srcp srcn outp outn vbn vbp vcn vcp vcmr vcmo vdd vss
rip srcp inn 1e12
rin srcn inp 1e12
rfp outp inn 1e12
rfn outn inp 1e12
xamp inp inn outp outn cmc vbn vbp vcn vcp vdd vss ota
bcm cmx vss v = (v(outp) + v(outn)) / 2 - v(vcmo) + v(vcmr)
rcm cmx cmc 10meg
.ends gain_stage

.subckt gain_stage_sum srcp srcn outp outn vbn vbp vcn vcp vcmr vcmo vdd vss
rip srcp inn 1e12
rin srcn inp 1e12
rfp outp inn 1e12
rfn outn inp 1e12
xamp inp inn outp outn cmc vbn vbp vcn vcp vdd vss ota_sum
bcm cmx vss v = (v(outp) + v(outn)) / 2 - v(vcmo) + v(vcmr)
rcm cmx cmc 10meg
.ends gain_stage_sum

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias

* common mode 2 vcmi - vcmo, and the swing source
bsrc src 0 v = 2 * v(vcmi) - v(vcmo)
vswp swp src dc 0 ac 0.5
vswn swn src dc 0 ac -0.5

xgain swp swn gp gn vbn vbp vcn vcp vcmr vcmo vdd 0 gain_stage
xgain_sum swp swn gsp gsn vbn vbp vcn vcp vcmr vcmo vdd 0 gain_stage_sum

.control
set gain_min = 1000
set gain_sum_min = 1000
foreach step -4 -3 -2 -1 0 1 2 3 4
  let swing = 0.26 * $step / 4
  let minus = -swing
  alter vswp dc = $&minus
  alter vswn dc = $&swing
  op
  ac lin 1 1e-3 1e-3
  let gain = db(mag((v(gp) - v(gn)) / (v(xgain.inp) - v(xgain.inn))))
  let gain_sum = db(mag((v(gsp) - v(gsn)) / (v(xgain_sum.inp) - v(xgain_sum.inn))))
  echo "step $step: ota $&gain dB, ota_sum $&gain_sum dB"
  if gain < $gain_min
    set gain_min = "$&gain"
  end
  if gain_sum < $gain_sum_min
    set gain_sum_min = "$&gain_sum"
  end
end
echo "ota_gain_min_db = $gain_min"
echo "ota_sum_gain_min_db = $gain_sum_min"
.endc
.end
