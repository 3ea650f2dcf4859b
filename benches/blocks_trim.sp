* Litaf draw of the trim DAC: change of the held output for each bit alone, the half step and full scale

* The clocks start inside ph1, so the operating point has every ph1 switch closed. OTA4's
* summing nodes and its CMFB node have no DC path and start where .ic puts them: the summing
* nodes at vcmi, the outputs at vcmo and the CMFB node near vcmr. From there the output common
* mode settles through the CMFB by about 0.6 a cycle. At ff_hot, where the CMFB node starts
* 170 mV off, the held output at code 0 still moves by 4 uV from the eighth cycle to the
* ninth, so the deck settles 10 cycles at code 0 and reads code 0 in the last of them.
*
* The summer keeps about 0.4 % of the last change in the next sample, so a code read one
* cycle after a large change reads short. The codes run h, 1 and 2 one cycle each, where the
* change is under 2 mV, then 4, 8, 16, 32 and 63 two cycles each, and the last cycle of each
* is read. A code goes in early in ph1 and the output is read late in ph1, after the code's
* last ph2.
.param settle=10
.param loose=6
.param lead=20n
.csparam settle={settle}
.csparam loose={loose}

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias
.csparam supply={vdd}

* clock phases of benches/phases.inc, started 1 ns into ph1
.param period=250n
vph1 ph1_src 0 pulse({vdd} 0 115n 1n 1n 133n {period})
vph1e ph1e_src 0 pulse({vdd} 0 112n 1n 1n 136n {period})
vph2 ph2_src 0 pulse(0 {vdd} 124n 1n 1n 116n {period})
vph2e ph2e_src 0 pulse(0 {vdd} 124n 1n 1n 113n {period})
rph1 ph1_src ph1 100
rph1e ph1e_src ph1e 100
rph2 ph2_src ph2 100
rph2e ph2e_src ph2e 100
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd 0 clkdrv

* trim code and half step from early in ph1, through 1 kohm: h, 1, 2 one cycle each, then 4,
* 8, 16, 32 two cycles each, then 63
.param onh={settle * period + lead}
.param on0={onh + period}
.param on1={on0 + period}
.param on2={on1 + period}
.param on3={on2 + 2 * period}
.param on4={on3 + 2 * period}
.param on5={on4 + 2 * period}
.param on63={on5 + 2 * period}
vtrim5 trim5_src 0 pwl(0 0 {on5 - 1n} 0 {on5} {vdd})
vtrim4 trim4_src 0 pwl(0 0 {on4 - 1n} 0 {on4} {vdd} {on5 - 1n} {vdd} {on5} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim3 trim3_src 0 pwl(0 0 {on3 - 1n} 0 {on3} {vdd} {on4 - 1n} {vdd} {on4} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim2 trim2_src 0 pwl(0 0 {on2 - 1n} 0 {on2} {vdd} {on3 - 1n} {vdd} {on3} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim1 trim1_src 0 pwl(0 0 {on1 - 1n} 0 {on1} {vdd} {on2 - 1n} {vdd} {on2} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim0 trim0_src 0 pwl(0 0 {on0 - 1n} 0 {on0} {vdd} {on1 - 1n} {vdd} {on1} 0 {on63 - 1n} 0 {on63} {vdd})
vhalf half_src 0 pwl(0 0 {onh - 1n} 0 {onh} {vdd} {on0 - 1n} {vdd} {on0} 0)
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k
rhalf half_src half 1k

* the summer with the trim DAC
.include $ROOT/benches/summer.inc
.ic v(g4p)={5 * vdd / 9} v(g4n)={5 * vdd / 9} v(outp)={vdd / 2} v(outn)={vdd / 2} v(cm4)={0.4 * vdd}

* saved nodes
.save v(outp) v(outn)

* The first settling cycles run at reltol 1e-2 and trtol 50, where a cycle costs two thirds
* of one at 1e-3, and the rest at 1e-3 and the default trtol. Nothing is read at the loose
* tolerance, and four cycles after the change its error on the held output is under 2 uV
* at ff_hot. With the amplifiers extracted, reltol 2e-3 moved single steps of one draw by
* 0.8 mV. At 1e-3 every step reads within 0.03 mV of 1e-4, where trtol 20 moved one by 0.030.
.option klu reltol=1e-2 trtol=50
.tran 1n {(settle + 13) * period + 110n} 0 20n
.control
* cycles read after the settling, for codes 0, h, 1, 2, 4, 8, 16, 32 and 63
compose after values 0 1 2 3 5 7 9 11 13

* tighten the tolerance late in ph1 of the cycle named by loose
let at = loose * 250n + 110n
stop when time = $&at
resume
option reltol=1e-3 trtol=7

* held output at each code
let held_mv = vector(9)
let k = 0
while k lt 9
  if k lt 8
    let at = (settle + after[k]) * 250n + 110n
    stop when time = $&at
  end
  resume
  let last = length(v(outp)) - 1
  let held_mv[k] = (v(outp)[last] - v(outn)[last]) * 1e3
  let k = k + 1
end

* each against code 0
let bit = 0
let k = 2
while k lt 8
  let step = held_mv[k] - held_mv[0]
  echo "trim_step{$&bit}_mv = $&step"
  let bit = bit + 1
  let k = k + 1
end
let half_step_mv = held_mv[1] - held_mv[0]
let trim_full_scale_mv = held_mv[8] - held_mv[0]
echo "half_step_mv = $&half_step_mv"
echo "trim_full_scale_mv = $&trim_full_scale_mv"
.endc
.end
