* Litaf draw of the trim DAC: change of the held output for each bit alone, the half step and full scale

* The clocks start inside ph1, so the operating point has every ph1 switch closed. OTA4's
* summing nodes and its CMFB node have no DC path and start where .ic puts them: the summing
* nodes at vcmi, the outputs at vcmo and the CMFB node near vcmr. After the settling cycles at
* code 0 the codes run 32, 16, 8, 4, 2, 1, the half step alone and 63, two cycles each. A
* code goes in early in ph1, and the output is read late in ph1 after its second ph2, so the
* summer's memory of the last change (under a tenth of a percent) has gone too.
.param settle=14
.param hold=2
.param lead=20n
.csparam settle={settle}
.csparam hold={hold}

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

* trim code and half step, each code for hold cycles from early in ph1, through 1 kohm
.param on5={settle * period + lead}
.param on4={on5 + hold * period}
.param on3={on4 + hold * period}
.param on2={on3 + hold * period}
.param on1={on2 + hold * period}
.param on0={on1 + hold * period}
.param onh={on0 + hold * period}
.param on63={onh + hold * period}
vtrim5 trim5_src 0 pwl(0 0 {on5 - 1n} 0 {on5} {vdd} {on4 - 1n} {vdd} {on4} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim4 trim4_src 0 pwl(0 0 {on4 - 1n} 0 {on4} {vdd} {on3 - 1n} {vdd} {on3} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim3 trim3_src 0 pwl(0 0 {on3 - 1n} 0 {on3} {vdd} {on2 - 1n} {vdd} {on2} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim2 trim2_src 0 pwl(0 0 {on2 - 1n} 0 {on2} {vdd} {on1 - 1n} {vdd} {on1} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim1 trim1_src 0 pwl(0 0 {on1 - 1n} 0 {on1} {vdd} {on0 - 1n} {vdd} {on0} 0 {on63 - 1n} 0 {on63} {vdd})
vtrim0 trim0_src 0 pwl(0 0 {on0 - 1n} 0 {on0} {vdd} {onh - 1n} {vdd} {onh} 0 {on63 - 1n} 0 {on63} {vdd})
vhalf half_src 0 pwl(0 0 {onh - 1n} 0 {onh} {vdd} {on63 - 1n} {vdd} {on63} 0)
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

* With the amplifiers extracted, reltol 2e-3 moved single steps of one draw by 0.8 mV and
* failed the full-scale check. At 1e-3 the same draw reads every step within 0.03 mV of 1e-4,
* for a fifth more run time; 5e-4 doubles it.
.option klu reltol=1e-3
.tran 1n {(settle + 8 * hold) * period + 110n} 0 20n
.control
* held output at codes 0, 32, 16, 8, 4, 2, 1, the half step and 63
let held_mv = vector(9)
let k = 0
while k lt 9
  if k lt 8
    let at = (settle + k * hold) * 250n + 110n
    stop when time = $&at
  end
  resume
  let last = length(v(outp)) - 1
  let held_mv[k] = (v(outp)[last] - v(outn)[last]) * 1e3
  let k = k + 1
end

* each against code 0
let bit = 5
let k = 1
while k lt 7
  let step = held_mv[k] - held_mv[0]
  echo "trim_step{$&bit}_mv = $&step"
  let bit = bit - 1
  let k = k + 1
end
let half_step_mv = held_mv[7] - held_mv[0]
let trim_full_scale_mv = held_mv[8] - held_mv[0]
echo "half_step_mv = $&half_step_mv"
echo "trim_full_scale_mv = $&trim_full_scale_mv"
.endc
.end
