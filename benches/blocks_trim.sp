* Litaf draw of the trim DAC: change of the held output for each bit alone and for the half step

* After the settling cycles at code 0, the codes run 0, bits 5 to 0 alone, the half step
* alone and 0, one cycle each. Every code goes in early in ph1 and is read late in ph1 of
* the next cycle, after its ph2. The summer keeps a few tenths of a percent of the last
* change into the next sample, so the codes run from the largest down and code 0 is read
* again only after the half step. The reference taps are still recovering from the start
* after the settling cycles, by about half of what is left each cycle, so each code is
* taken against code 0 on that decay between its two readings. The first pause reports
* the iteration limit that gmin stepping met in the operating point; the run goes on.
.param settle=6
.csparam settle={settle}
.param lead=20n

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias
.csparam supply={vdd}

* clock phases
.include $ROOT/benches/phases.inc
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd 0 clkdrv

* trim code and half step, each on for one cycle from early in ph1, through 1 kohm
vtrim5 trim5_src 0 pwl(0 0 {settle * period + lead - 1n} 0 {settle * period + lead} {vdd}
+ {(settle + 1) * period + lead - 1n} {vdd} {(settle + 1) * period + lead} 0)
vtrim4 trim4_src 0 pwl(0 0 {(settle + 1) * period + lead - 1n} 0 {(settle + 1) * period + lead} {vdd}
+ {(settle + 2) * period + lead - 1n} {vdd} {(settle + 2) * period + lead} 0)
vtrim3 trim3_src 0 pwl(0 0 {(settle + 2) * period + lead - 1n} 0 {(settle + 2) * period + lead} {vdd}
+ {(settle + 3) * period + lead - 1n} {vdd} {(settle + 3) * period + lead} 0)
vtrim2 trim2_src 0 pwl(0 0 {(settle + 3) * period + lead - 1n} 0 {(settle + 3) * period + lead} {vdd}
+ {(settle + 4) * period + lead - 1n} {vdd} {(settle + 4) * period + lead} 0)
vtrim1 trim1_src 0 pwl(0 0 {(settle + 4) * period + lead - 1n} 0 {(settle + 4) * period + lead} {vdd}
+ {(settle + 5) * period + lead - 1n} {vdd} {(settle + 5) * period + lead} 0)
vtrim0 trim0_src 0 pwl(0 0 {(settle + 5) * period + lead - 1n} 0 {(settle + 5) * period + lead} {vdd}
+ {(settle + 6) * period + lead - 1n} {vdd} {(settle + 6) * period + lead} 0)
vhalf half_src 0 pwl(0 0 {(settle + 6) * period + lead - 1n} 0 {(settle + 6) * period + lead} {vdd}
+ {(settle + 7) * period + lead - 1n} {vdd} {(settle + 7) * period + lead} 0)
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

* reltol 2e-3 saves a quarter of the run and moves no step by more than 0.15 % against 1e-3
.option klu reltol=2e-3
.tran 1n {(settle + 8) * period + 110n} 0 20n
.control
* held output at codes 0, 32, 16, 8, 4, 2, 1, half and 0
let held_mv = vector(9)
let k = 0
while k lt 9
  if k lt 8
    let at = (settle + k) * 250n + 110n
    stop when time = $&at
  end
  resume
  let last = length(v(outp)) - 1
  let held_mv[k] = (v(outp)[last] - v(outn)[last]) * 1e3
  let k = k + 1
end

* each against code 0 at the same time
let bit = 5
let k = 1
while k lt 8
  let decay = (0.5^k - 0.5^8) / (1 - 0.5^8)
  let step = held_mv[k] - held_mv[8] - (held_mv[0] - held_mv[8]) * decay
  if k lt 7
    echo "trim_step{$&bit}_mv = $&step"
  else
    echo "half_step_mv = $&step"
  end
  let bit = bit - 1
  let k = k + 1
end
.endc
.end
