* Litaf comparator timing: cmp against the rise of ph2, the edge that clocks litaf_cal

* The differential input steps in ph2 of every cycle and alternates in sign, so every decision
* moves cmp: 10 mV, 1 mV, 100 uV and 10 uV of either sign, then 10 uV after 10 mV of the
* other sign in both directions. Cycles 0 to 3 let the preamplifier settle from the
* operating point. The post script holds each crossing of cmp against the nearest rises of ph2
* and against the sequencer's SDC.
* The clock drivers carry only their own wire estimates here. In the whole IP the switches
* on p1e and p2 delay the latch clock by another 0.20 to 0.23 ns at the fall of ph1e and
* 0.3 to 0.5 ns at the rise of ph2, so the SDC keeps a margin beside this bench's figures.
.param vcm={vdd/2}
.param big=10m mid=1m small=100u tiny=10u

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

* input, one level a cycle from 130 ns
vinp inp 0 pwl(0 {vcm-big/2} 1129n {vcm-big/2} 1130n {vcm+big/2} 1379n {vcm+big/2}
+ 1380n {vcm-big/2} 1629n {vcm-big/2} 1630n {vcm+mid/2} 1879n {vcm+mid/2} 1880n {vcm-mid/2}
+ 2129n {vcm-mid/2} 2130n {vcm+small/2} 2379n {vcm+small/2} 2380n {vcm-small/2}
+ 2629n {vcm-small/2} 2630n {vcm+tiny/2} 2879n {vcm+tiny/2} 2880n {vcm-tiny/2}
+ 3129n {vcm-tiny/2} 3130n {vcm+big/2} 3379n {vcm+big/2} 3380n {vcm-tiny/2}
+ 3629n {vcm-tiny/2} 3630n {vcm+tiny/2} 3879n {vcm+tiny/2} 3880n {vcm-big/2}
+ 4129n {vcm-big/2} 4130n {vcm+tiny/2} 4379n {vcm+tiny/2} 4380n {vcm-big/2})
vinn inn 0 pwl(0 {vcm+big/2} 1129n {vcm+big/2} 1130n {vcm-big/2} 1379n {vcm-big/2}
+ 1380n {vcm+big/2} 1629n {vcm+big/2} 1630n {vcm-mid/2} 1879n {vcm-mid/2} 1880n {vcm+mid/2}
+ 2129n {vcm+mid/2} 2130n {vcm-small/2} 2379n {vcm-small/2} 2380n {vcm+small/2}
+ 2629n {vcm+small/2} 2630n {vcm-tiny/2} 2879n {vcm-tiny/2} 2880n {vcm+tiny/2}
+ 3129n {vcm+tiny/2} 3130n {vcm-big/2} 3379n {vcm-big/2} 3380n {vcm+tiny/2}
+ 3629n {vcm+tiny/2} 3630n {vcm-tiny/2} 3879n {vcm-tiny/2} 3880n {vcm+big/2}
+ 4129n {vcm+big/2} 4130n {vcm-tiny/2} 4379n {vcm-tiny/2} 4380n {vcm+big/2})

* comparator as litaf holds it: OTA4's closed-loop output resistance in ph1 and the ADC load
rop inp wp 1k
ron inn wn 1k
cadcp wp 0 1p
cadcn wn 0 1p
xpre wp wn cpp cpn p1 p2 p2b calp calb vbn vcmo vdd 0 preamp
xlatch cpp cpn lclk cmp cmpb vdd 0 latch

* sequencer input and its route
ccmp cmp 0 10f

* saved nodes
.save v(vdd) v(ph2) v(cmp)

* The latch inputs float while it regenerates, so the run is held to 1e-4 as in the
* comparator bench. Against a 0.2 ns step, and against a reltol of 1e-5, the least settling
* time moved by under 0.06 ns at ss_cold and tt.
.option reltol=1e-4
.tran 0.2n 4750n 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata cmp_timing.txt v(vdd) v(ph2) v(cmp)
.endc
.end
