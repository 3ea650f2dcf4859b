* Litaf comparator bench: input-referred offset of 32 preamplifier and latch pairs, each with its own mismatch

* The differential input steps by lsb every cycle during ph2, from -16 to +16 lsb over
* cycles 3 to 35, and each pair's decision is read late in the following ph2. Cycles 0 to 2
* let the preamplifiers settle from the operating point: at ss_cold the first decision
* can still be wrong. Every decision at half a trim step or more from zero must be right,
* 22 a pair, and each pair is its own mismatch draw.
.param vcm={vdd/2}
.param lsb=0.125m
.param half_step=0.75m
.csparam lsb={lsb}
.csparam half_cycles={half_step / lsb}

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias
.csparam supply={vdd}

* clock phases
.include $ROOT/benches/phases.inc

* calibration on
vcal cal_src 0 {vdd}
rcal cal_src cal 1k

* clock drivers
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd 0 clkdrv

* input staircase, one step per cycle in ph2
vinp inp 0 pwl(0 {vcm-16*lsb/2} 879n {vcm-16*lsb/2} 880n {vcm-15*lsb/2}
+ 1129n {vcm-15*lsb/2} 1130n {vcm-14*lsb/2} 1379n {vcm-14*lsb/2} 1380n {vcm-13*lsb/2}
+ 1629n {vcm-13*lsb/2} 1630n {vcm-12*lsb/2} 1879n {vcm-12*lsb/2} 1880n {vcm-11*lsb/2}
+ 2129n {vcm-11*lsb/2} 2130n {vcm-10*lsb/2} 2379n {vcm-10*lsb/2} 2380n {vcm-9*lsb/2}
+ 2629n {vcm-9*lsb/2} 2630n {vcm-8*lsb/2} 2879n {vcm-8*lsb/2} 2880n {vcm-7*lsb/2}
+ 3129n {vcm-7*lsb/2} 3130n {vcm-6*lsb/2} 3379n {vcm-6*lsb/2} 3380n {vcm-5*lsb/2}
+ 3629n {vcm-5*lsb/2} 3630n {vcm-4*lsb/2} 3879n {vcm-4*lsb/2} 3880n {vcm-3*lsb/2}
+ 4129n {vcm-3*lsb/2} 4130n {vcm-2*lsb/2} 4379n {vcm-2*lsb/2} 4380n {vcm-1*lsb/2}
+ 4629n {vcm-1*lsb/2} 4630n {vcm+0*lsb/2} 4879n {vcm+0*lsb/2} 4880n {vcm+1*lsb/2}
+ 5129n {vcm+1*lsb/2} 5130n {vcm+2*lsb/2} 5379n {vcm+2*lsb/2} 5380n {vcm+3*lsb/2}
+ 5629n {vcm+3*lsb/2} 5630n {vcm+4*lsb/2} 5879n {vcm+4*lsb/2} 5880n {vcm+5*lsb/2}
+ 6129n {vcm+5*lsb/2} 6130n {vcm+6*lsb/2} 6379n {vcm+6*lsb/2} 6380n {vcm+7*lsb/2}
+ 6629n {vcm+7*lsb/2} 6630n {vcm+8*lsb/2} 6879n {vcm+8*lsb/2} 6880n {vcm+9*lsb/2}
+ 7129n {vcm+9*lsb/2} 7130n {vcm+10*lsb/2} 7379n {vcm+10*lsb/2} 7380n {vcm+11*lsb/2}
+ 7629n {vcm+11*lsb/2} 7630n {vcm+12*lsb/2} 7879n {vcm+12*lsb/2} 7880n {vcm+13*lsb/2}
+ 8129n {vcm+13*lsb/2} 8130n {vcm+14*lsb/2} 8379n {vcm+14*lsb/2} 8380n {vcm+15*lsb/2}
+ 8629n {vcm+15*lsb/2} 8630n {vcm+16*lsb/2})
vinn inn 0 pwl(0 {vcm+16*lsb/2} 879n {vcm+16*lsb/2} 880n {vcm+15*lsb/2}
+ 1129n {vcm+15*lsb/2} 1130n {vcm+14*lsb/2} 1379n {vcm+14*lsb/2} 1380n {vcm+13*lsb/2}
+ 1629n {vcm+13*lsb/2} 1630n {vcm+12*lsb/2} 1879n {vcm+12*lsb/2} 1880n {vcm+11*lsb/2}
+ 2129n {vcm+11*lsb/2} 2130n {vcm+10*lsb/2} 2379n {vcm+10*lsb/2} 2380n {vcm+9*lsb/2}
+ 2629n {vcm+9*lsb/2} 2630n {vcm+8*lsb/2} 2879n {vcm+8*lsb/2} 2880n {vcm+7*lsb/2}
+ 3129n {vcm+7*lsb/2} 3130n {vcm+6*lsb/2} 3379n {vcm+6*lsb/2} 3380n {vcm+5*lsb/2}
+ 3629n {vcm+5*lsb/2} 3630n {vcm+4*lsb/2} 3879n {vcm+4*lsb/2} 3880n {vcm+3*lsb/2}
+ 4129n {vcm+3*lsb/2} 4130n {vcm+2*lsb/2} 4379n {vcm+2*lsb/2} 4380n {vcm+1*lsb/2}
+ 4629n {vcm+1*lsb/2} 4630n {vcm-0*lsb/2} 4879n {vcm-0*lsb/2} 4880n {vcm-1*lsb/2}
+ 5129n {vcm-1*lsb/2} 5130n {vcm-2*lsb/2} 5379n {vcm-2*lsb/2} 5380n {vcm-3*lsb/2}
+ 5629n {vcm-3*lsb/2} 5630n {vcm-4*lsb/2} 5879n {vcm-4*lsb/2} 5880n {vcm-5*lsb/2}
+ 6129n {vcm-5*lsb/2} 6130n {vcm-6*lsb/2} 6379n {vcm-6*lsb/2} 6380n {vcm-7*lsb/2}
+ 6629n {vcm-7*lsb/2} 6630n {vcm-8*lsb/2} 6879n {vcm-8*lsb/2} 6880n {vcm-9*lsb/2}
+ 7129n {vcm-9*lsb/2} 7130n {vcm-10*lsb/2} 7379n {vcm-10*lsb/2} 7380n {vcm-11*lsb/2}
+ 7629n {vcm-11*lsb/2} 7630n {vcm-12*lsb/2} 7879n {vcm-12*lsb/2} 7880n {vcm-13*lsb/2}
+ 8129n {vcm-13*lsb/2} 8130n {vcm-14*lsb/2} 8379n {vcm-14*lsb/2} 8380n {vcm-15*lsb/2}
+ 8629n {vcm-15*lsb/2} 8630n {vcm-16*lsb/2})

.include $ROOT/benches/channel.inc

* pairs under test
xch1 inp inn q1 op1 on1 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch2 inp inn q2 op2 on2 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch3 inp inn q3 op3 on3 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch4 inp inn q4 op4 on4 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch5 inp inn q5 op5 on5 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch6 inp inn q6 op6 on6 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch7 inp inn q7 op7 on7 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch8 inp inn q8 op8 on8 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch9 inp inn q9 op9 on9 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch10 inp inn q10 op10 on10 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch11 inp inn q11 op11 on11 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch12 inp inn q12 op12 on12 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch13 inp inn q13 op13 on13 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch14 inp inn q14 op14 on14 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch15 inp inn q15 op15 on15 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch16 inp inn q16 op16 on16 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch17 inp inn q17 op17 on17 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch18 inp inn q18 op18 on18 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch19 inp inn q19 op19 on19 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch20 inp inn q20 op20 on20 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch21 inp inn q21 op21 on21 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch22 inp inn q22 op22 on22 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch23 inp inn q23 op23 on23 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch24 inp inn q24 op24 on24 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch25 inp inn q25 op25 on25 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch26 inp inn q26 op26 on26 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch27 inp inn q27 op27 on27 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch28 inp inn q28 op28 on28 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch29 inp inn q29 op29 on29 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch30 inp inn q30 op30 on30 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch31 inp inn q31 op31 on31 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel
xch32 inp inn q32 op32 on32 p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel

* saved nodes
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
.save v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27)
.save v(q28) v(q29) v(q30) v(q31) v(q32)
.save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7)
.save v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13)
.save v(on13) v(op14) v(on14) v(op15) v(on15) v(op16) v(on16) v(op17) v(on17) v(op18) v(on18)
.save v(op19) v(on19) v(op20) v(on20) v(op21) v(on21) v(op22) v(on22) v(op23) v(on23) v(op24)
.save v(on24) v(op25) v(on25) v(op26) v(on26) v(op27) v(on27) v(op28) v(on28) v(op29) v(on29)
.save v(op30) v(on30) v(op31) v(on31) v(op32) v(on32)

* The latch inputs float while it regenerates, and at the default reltol a pair can regenerate
* the wrong way with 24 mV at its input. 1e-4 costs a fifth more time.
.option reltol=1e-4
.tran 1n {36 * period} 0 1n
.control
run
linearize
let step = time[1] - time[0]
set pairs = 32
let first_cycle = 3
let last_cycle = 35
let middle_cycle = 19
let offsets = vector($pairs)
let gains = vector($pairs)
let wrong = 0
let judged = 0

* Each pair's trip point comes from its count of high decisions, so a decision that
* flips back and forth near the trip point still gives the right midpoint.
let i = 1
while i le $pairs
  let highs = 0
  let k = first_cycle
  while k le last_cycle
    let at = floor((k * 250n + 240n) / step + 0.5)
    let high = v(q$&i)[$&at] gt supply / 2
    let highs = highs + high
    let level = k - middle_cycle
    if level ge half_cycles
      let judged = judged + 1
      let wrong = wrong + (high eq 0)
    end
    if level le -half_cycles
      let judged = judged + 1
      let wrong = wrong + (high eq 1)
    end
    let k = k + 1
  end
  let offsets[i - 1] = (16.5 - highs) * lsb

  * preamplifier gain from the outputs just before the decisions at -12 and +12 lsb
  let below = floor(((middle_cycle - 12) * 250n + 110n) / step + 0.5)
  let above = floor(((middle_cycle + 12) * 250n + 110n) / step + 0.5)
  let held = v(op$&i) - v(on$&i)
  let gains[i - 1] = (held[$&above] - held[$&below]) / (24 * lsb)
  let pair_offset_mv = offsets[i - 1] * 1e3
  let pair_gain = gains[i - 1]
  echo pair $&i offset_mv $&pair_offset_mv gain $&pair_gain
  let i = i + 1
end

let offset_mean_mv = mean(offsets) * 1e3
let offset_sigma_mv = sqrt(mean((offsets - mean(offsets))^2) * $pairs / ($pairs - 1)) * 1e3
let offset_max_mv = vecmax(abs(offsets)) * 1e3
let wrong_at_half_step = wrong
let preamp_gain_min = vecmin(gains)
echo offset_mean_mv = $&offset_mean_mv
echo offset_sigma_mv = $&offset_sigma_mv
echo offset_max_mv = $&offset_max_mv
echo wrong_at_half_step = $&wrong_at_half_step
echo decisions_at_half_step = $&judged
echo preamp_gain_min = $&preamp_gain_min
.endc
.end
