* Litaf draw of the comparator: trip point after auto-zero, referred to w

* One preamplifier and latch pair on the filter's clocks, with calibration on. After the
* settling cycle, a successive approximation over +-1.6 mV takes one decision a cycle: the
* run stops late in ph2, reads cmp and sets w for the next ph1. A trip point that was never
* bracketed lies outside the range, and the run then prints no figure. The first pause
* reports the iteration limit that gmin stepping met in the operating point; the run goes on.
* The auto-zero of the first ph2 is complete, so one settling cycle reads the same trip point
* as two.
.param vcm={vdd/2}
.param settle=1
.csparam vcm={vcm}
.csparam settle={settle}
.csparam supply={vdd}

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias

* clock phases
.include $ROOT/benches/phases.inc

* calibration on
vcal cal_src 0 {vdd}
rcal cal_src cal 1k

* clock drivers
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd 0 clkdrv

* held output w, set between decisions
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* pair under test
.include $ROOT/benches/channel.inc
xch inp inn q op on p1 p2 p2b calp calb lclk vbn vcmo vdd 0 channel

* saved nodes
.save v(q) v(op) v(on)

* The preamplifier gates are still settling when the latch decides at ss_cold, so the step
* is held to 2 ns: at 5 ns the trip point of an ss_cold draw moved by 6 uV.
* At the default reltol a latch with floating inputs can regenerate the wrong way, as in
* the comparator bench, and the trip point of an ff_hot draw moved by 25 uV, so the trip
* point is searched at 3e-4. Against 1e-4 and 1 ns it moved by under 2 uV in draws at the
* three corners.
.option reltol=3e-4
.tran 1n {(settle + 5) * period + 235n} 0 2n
.control
let low = -1.6m
let high = 1.6m
let level = 0
let tested_low = 0
let tested_high = 0
let k = 0
while k lt 6
  if k lt 5
    let at = (settle + k) * 250n + 235n
    stop when time = $&at
  end
  resume
  if v(q)[length(v(q)) - 1] gt supply / 2
    let high = level
    let tested_high = 1
  else
    let low = level
    let tested_low = 1
  end
  let level = (low + high) / 2
  let plus = vcm + level / 2
  let minus = vcm - level / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  let k = k + 1
end

if tested_low and tested_high
  let cmp_offset_mv = (low + high) / 2 * 1e3
  echo "cmp_offset_mv = $&cmp_offset_mv"
else
  echo "comparator: trip point outside +-1.6 mV"
end
.endc
.end
