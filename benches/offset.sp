* Litaf offset bench: held output in calibration mode with the trim at its centre, before any search

* parameters
* Code 31 with the half step on shifts the output by exactly zero steps, so the held
* output is the filter's own offset. The input plates take vcmo in calibration, so the
* tone on the pins must not reach the output.
.param ftone=100k amplitude=0.25 supply_start={vdd} ramp_time=1n trim_code=31 calibrate=1
.param cycles=100
.csparam cycles_run={cycles}

* bench and device under test
.include $ROOT/benches/fixture.inc
.include $ROOT/ip/litaf.spice

* saved nodes
.save v(outp) v(outn)

* KLU is faster on this size of circuit (it breaks .noise only)
.option klu
.tran 2n {cycles * 250n} 0 10n
.control
alterparam half_step = 1
reset
run
let held = v(outp) - v(outn)
let at = (cycles_run - 1) * 250n + 110n
meas tran out_v find held at=$&at
let offset_before_mv = out_v * 1000
print offset_before_mv
.endc
.end
