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

* OTA4 and its common-mode feedback
xota4 g4n g4p outp outn cm4 vbn vbp vcn vcp vdd 0 ota_sum
xcmfb4 outp outn cm4 vcmo vcmr p1 p1b p2 p2b vdd 0 cmfb_sum

* the coefficient array, extracted in a sign-off run, so the trim step sees the drawn CF4 and
* its wiring; the accumulator groups are tied to vcmo as they hold still in calibration, and
* the summer inputs have their input plates at vcmo
xcap vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo g4p outp r4ap vcmo r4bp
+ vcmo r4cp vcmo r4dp vcmo r4rp l4rp vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo g4n
+ outn r4an vcmo r4bn vcmo r4cn vcmo r4dn vcmo r4rn l4rn 0 caparray

* CF4' samples -w on ph1 and takes it away on ph2
xsr1p l4rp outn p1 p1b vdd 0 tgate_wide
xsr2p l4rp vcmo p2 p2b vdd 0 tgate_wide
xsr3p r4rp vcmi p1e p1eb vdd 0 tgate_wide
xsr4p r4rp g4p p2e p2eb vdd 0 tgate_wide
xsr1n l4rn outp p1 p1b vdd 0 tgate_wide
xsr2n l4rn vcmo p2 p2b vdd 0 tgate_wide
xsr3n r4rn vcmi p1e p1eb vdd 0 tgate_wide
xsr4n r4rn g4n p2e p2eb vdd 0 tgate_wide

* the four summer inputs, their switches
xs4ap1 r4ap vcmi p1e p1eb vdd 0 tgate
xs4ap2 r4ap g4p p2e p2eb vdd 0 tgate
xs4an1 r4an vcmi p1e p1eb vdd 0 tgate
xs4an2 r4an g4n p2e p2eb vdd 0 tgate
xs4bp1 r4bp vcmi p1e p1eb vdd 0 tgate
xs4bp2 r4bp g4p p2e p2eb vdd 0 tgate
xs4bn1 r4bn vcmi p1e p1eb vdd 0 tgate
xs4bn2 r4bn g4n p2e p2eb vdd 0 tgate
xs4cp1 r4cp vcmi p1e p1eb vdd 0 tgate
xs4cp2 r4cp g4p p2e p2eb vdd 0 tgate
xs4cn1 r4cn vcmi p1e p1eb vdd 0 tgate
xs4cn2 r4cn g4n p2e p2eb vdd 0 tgate
xs4dp1 r4dp vcmi p1e p1eb vdd 0 tgate
xs4dp2 r4dp g4p p2e p2eb vdd 0 tgate
xs4dn1 r4dn vcmi p1e p1eb vdd 0 tgate
xs4dn2 r4dn g4n p2e p2eb vdd 0 tgate

* trim DAC: the p array feeds the summing node of outn
xtrim trim0 trim1 trim2 trim3 trim4 trim5 half g4n g4p p1 p1b p1e p1eb p2 p2b p2e p2eb vcmo vcmi vtrh vtrl vdd 0 trimdac

* ADC sampling capacitors
cadcp outp 0 1p
cadcn outn 0 1p

* saved nodes
.save v(outp) v(outn)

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
