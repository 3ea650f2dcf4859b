* Litaf filter fixture: supply, reference, clocks, prefilter, device under test, ADC load
* The deck sets ftone and amplitude (tone), supply_start and ramp_time (the supply steps
* from supply_start to vdd over ramp_time) before including this file, and drives the
* control pins (cal, trim5 to trim0, half) itself.

.param vcm={vdd/2}

* supply and reference
vdd vdd 0 pwl(0 {supply_start} {ramp_time} {vdd})
iref vdd iref 10u
.csparam supply={vdd}

* clock phases
.include $ROOT/benches/phases.inc

* 1 Vpp differential tone through the RC prefilter
vsigp sigp 0 sin({vcm} {amplitude} {ftone})
vsign sign 0 sin({vcm} {-amplitude} {ftone})
rprep sigp inp 1k
rpren sign inn 1k
cprep inp 0 100p
cpren inn 0 100p

* device under test
xdut vdd 0 inp inn outp outn iref ph1 ph2 ph1e ph2e cal trim5 trim4 trim3 trim2 trim1 trim0 half cmp litaf

* ADC sampling capacitors
cadcp outp 0 1p
cadcn outn 0 1p
