* Litaf bench fixture: supply, reference, clocks, prefilter, ADC load
* The deck sets ftone and amplitude (tone), supply_start and ramp_time (the supply steps
* from supply_start to vdd over ramp_time), trim_code and calibrate before including this file.
* The half step is off unless the deck alters half_step (0 or 1).

.param vcm={vdd/2}

* supply and reference
vdd vdd 0 pwl(0 {supply_start} {ramp_time} {vdd})
iref vdd iref 10u
.csparam supply={vdd}

* clock phases
.include $ROOT/benches/phases.inc

* calibration level (0 or 1) and trim code from the deck, each through 1 kohm
vcal cal_src 0 {vdd * calibrate}
rcal cal_src cal 1k
vtrim5 trim5_src 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim4 trim4_src 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3_src 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2_src 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1_src 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0_src 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
.param half_step=0
vhalf half_src 0 {vdd * half_step}
rhalf half_src half 1k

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
