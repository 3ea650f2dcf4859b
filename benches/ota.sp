* Litaf OTA bench: DC gain across the output swing and input offset of ota and ota_sum

* Each amplifier is an inverting stage of gain -1 (1 Tohm resistors, no load on the output),
* driven from a source whose common mode puts its inputs at vcmi. Its CMFB cell is present but
* held static in phase 1, and the control node gets a bench-only DC path instead: 10 Mohm from
* out_cm - vcmo + vcmr, the voltage the switched-capacitor CMFB holds it at in the filter.
* Offsets come from separate copies of each cell, each with its own mismatch draw.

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

* stage input sources: common mode 2 vcmi - vcmo, and the swing source of the gain stages
bsrc src 0 v = 2 * v(vcmi) - v(vcmo)
vswp swp src dc 0 ac 0.5
vswn swn src dc 0 ac -0.5

* gain stages
xgain swp swn gp gn vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xgain_sum swp swn gsp gsn vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage

* offset stages
xoff1 src src op1 on1 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff2 src src op2 on2 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff3 src src op3 on3 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff4 src src op4 on4 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff5 src src op5 on5 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff6 src src op6 on6 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff7 src src op7 on7 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff8 src src op8 on8 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff9 src src op9 on9 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff10 src src op10 on10 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff11 src src op11 on11 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff12 src src op12 on12 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_stage
xoff_sum1 src src sop1 son1 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum2 src src sop2 son2 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum3 src src sop3 son3 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum4 src src sop4 son4 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum5 src src sop5 son5 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum6 src src sop6 son6 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum7 src src sop7 son7 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum8 src src sop8 son8 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum9 src src sop9 son9 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum10 src src sop10 son10 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum11 src src sop11 son11 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage
xoff_sum12 src src sop12 son12 vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd 0 ota_sum_stage

.control
op

* output common mode against vcmo, which the replica reference should null
let cm_error = 1e3 * ((v(gp) + v(gn)) / 2 - v(vcmo))
let cm_error_sum = 1e3 * ((v(gsp) + v(gsn)) / 2 - v(vcmo))
echo "ota_cm_error_mv = $&cm_error"
echo "ota_sum_cm_error_mv = $&cm_error_sum"

* input offset: the loop holds the inputs at minus the offset, to within the output over the gain
let offset = vector(12)
let offset_sum = vector(12)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let index = $k - 1
  let offset[index] = 1e3 * (v(xoff{$k}.inn) - v(xoff{$k}.inp))
  let offset_sum[index] = 1e3 * (v(xoff_sum{$k}.inn) - v(xoff_sum{$k}.inp))
  let value = offset[index]
  echo "ota_offset_{$k}_mv = $&value"
  let value = offset_sum[index]
  echo "ota_sum_offset_{$k}_mv = $&value"
end
let spread = sqrt(mean((offset - mean(offset))^2) * 12 / 11)
let spread_sum = sqrt(mean((offset_sum - mean(offset_sum))^2) * 12 / 11)
echo "ota_offset_sigma_mv = $&spread"
echo "ota_sum_offset_sigma_mv = $&spread_sum"

* gain at nine points across +-0.26 V per side, each from a 1 mHz AC run, then at +-0.35 V
set gain_min = 1000
set gain_sum_min = 1000
set gain_wide = 1000
set gain_sum_wide = 1000
foreach step -4 -3 -2 -1 0 1 2 3 4 -5 5
  let swing = 0.26 * $step / 4
  set wide = 0
  if abs($step) > 4
    let swing = 0.07 * $step
    set wide = 1
  end
  let minus = -swing
  alter vswp dc = $&minus
  alter vswn dc = $&swing
  op
  let side = (v(gp) - v(gn)) / 2
  let side_sum = (v(gsp) - v(gsn)) / 2
  set side = "$&side"
  set side_sum = "$&side_sum"
  ac lin 1 1e-3 1e-3
  let gain = db(mag((v(gp) - v(gn)) / (v(xgain.inp) - v(xgain.inn))))
  let gain_sum = db(mag((v(gsp) - v(gsn)) / (v(xgain_sum.inp) - v(xgain_sum.inn))))
  echo "ota at $side V a side: $&gain dB; ota_sum at $side_sum V: $&gain_sum dB"
  if $wide = 1
    if gain < $gain_wide
      set gain_wide = "$&gain"
    end
    if gain_sum < $gain_sum_wide
      set gain_sum_wide = "$&gain_sum"
    end
  else
    if gain < $gain_min
      set gain_min = "$&gain"
    end
    if gain_sum < $gain_sum_min
      set gain_sum_min = "$&gain_sum"
    end
  end
end
echo "ota_gain_min_db = $gain_min"
echo "ota_sum_gain_min_db = $gain_sum_min"
echo "ota_gain_350mv_db = $gain_wide"
echo "ota_sum_gain_350mv_db = $gain_sum_wide"
.endc
.end
