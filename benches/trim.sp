* Litaf trim bench: the summer with the trim DAC, held output against trim code and half step

* Codes 31, 32, 0 and 63, then 31 with the half step, six cycles each, after six more
* cycles of code 31 for the taps and common plates to settle from the operating point. The
* summer has no memory, so every code shows fully in the next sample, and the output is read
* late in ph1 of the last cycle of each code.
.param cycles=6

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias
.csparam supply={vdd}
.csparam cycles={cycles}

* clock phases
.include $ROOT/benches/phases.inc
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd 0 clkdrv

* trim code and half step, changed early in ph1, each through 1 kohm
vtrim0 trim0_src 0 pwl(0 {vdd*1} 3019n {vdd*1} 3020n {vdd*0} 6019n {vdd*0} 6020n {vdd*1})
vtrim1 trim1_src 0 pwl(0 {vdd*1} 3019n {vdd*1} 3020n {vdd*0} 6019n {vdd*0} 6020n {vdd*1})
vtrim2 trim2_src 0 pwl(0 {vdd*1} 3019n {vdd*1} 3020n {vdd*0} 6019n {vdd*0} 6020n {vdd*1})
vtrim3 trim3_src 0 pwl(0 {vdd*1} 3019n {vdd*1} 3020n {vdd*0} 6019n {vdd*0} 6020n {vdd*1})
vtrim4 trim4_src 0 pwl(0 {vdd*1} 3019n {vdd*1} 3020n {vdd*0} 6019n {vdd*0} 6020n {vdd*1})
vtrim5 trim5_src 0 pwl(0 {vdd*0} 3019n {vdd*0} 3020n {vdd*1} 4519n {vdd*1} 4520n {vdd*0} 6019n {vdd*0} 6020n {vdd*1} 7519n {vdd*1} 7520n {vdd*0})
vhalf half_src 0 pwl(0 {vdd*0} 7519n {vdd*0} 7520n {vdd*1})
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k
rhalf half_src half 1k

* the summer with the trim DAC
.include $ROOT/benches/summer.inc

* saved nodes
.save v(outp) v(outn)

* The bench reads each code once, and at the default reltol the held output can wander by
* several tenths of a mV from one cycle to the next, which a floating summing node keeps for
* one sample.
.option reltol=1e-4
.tran 1n {6 * cycles * period} 0 1n
.control
run
let held = v(outp) - v(outn)
let out = vector(5)
let s = 0
while s lt 5
  let at = ((s + 2) * cycles - 1) * 250n + 110n
  meas tran held_v find held at=$&at
  let out[s] = held_v * 1e3
  let s = s + 1
end
let middle = (out[0] + out[1]) / 2
let step_mid_mv = out[1] - out[0]
let step_mean_mv = (out[3] - out[2]) / 63
let range_low_mv = out[2] - middle
let range_high_mv = out[3] - middle
let half_step_mv = out[4] - out[0]
let half_ratio = half_step_mv / step_mid_mv
let out_mv_code31 = out[0]
let out_mv_code32 = out[1]
let out_mv_code0 = out[2]
let out_mv_code63 = out[3]
let out_mv_code31_half = out[4]
print out_mv_code31 out_mv_code32 out_mv_code0 out_mv_code63 out_mv_code31_half
echo step_mid_mv = $&step_mid_mv
echo step_mean_mv = $&step_mean_mv
echo range_low_mv = $&range_low_mv
echo range_high_mv = $&range_high_mv
echo half_step_mv = $&half_step_mv
echo half_ratio = $&half_ratio
.endc
.end
