* Litaf noise bench: estimate of the in-band output noise from .noise and sampled kT/C

* The filter is held in phase 2, where OTA1, OTA3 and the summer integrate, and .noise
* integrates the output noise of every device in that state. The kT/C sampled on phase 1
* is added from the capacitor values by tools/noise.tcl. A 1 pF bench reference gives kT
* at the simulation temperature from its own integrated noise.

* parameters
.param vcm={vdd/2}

.include $ROOT/benches/probed_ota.inc
.include $ROOT/benches/stability_network.inc

* supply, reference, static phase-2 clocks
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
iref vdd iref 10u

* input pins at the common mode behind a noiseless prefilter
vsig sig 0 dc {vcm} ac 1
rpre sig in 1k noisy=0
cpre in 0 200p

* device under test, trim at code 32
xph2 vdd 0 in in outp outn iref low high low high low high low low low low low low cmp litaf_probed
cadcp outp 0 1p
cadcn outn 0 1p

* kT reference
vref ref_src 0 dc 0 ac 1
rref ref_src ref 1k
cref ref 0 1p

.control
* The totals of the first and second noise runs land in plots noise2 and noise4.
noise v(outp, outn) vsig dec 20 1k 1g
noise v(ref) vref dec 20 1 1e13
setplot new
let idx = vector(1)
setscale idx
let output_rms_v = noise2.onoise_total
let reference_rms_v = noise4.onoise_total
let reference_c_f = 1e-12
set wr_singlescale
set wr_vecnames
wrdata noise.txt output_rms_v reference_rms_v reference_c_f
.endc
.end
