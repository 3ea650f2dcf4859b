* Litaf trim bench: held output and comparator decision in calibration, at trim codes 0, 31, 32 and 63, and 31 with the half step

* parameters
* Calibration is on, so the input plates take vcmo: the 1 Vpp tone on the pins must not
* reach the output.
.param ftone=100k amplitude=0.25 supply_start={vdd} ramp_time=1n trim_code=32 calibrate=1
.param cycles=84
.csparam cycles={cycles}

* bench and device under test
.include $ROOT/benches/fixture.inc
.include $ROOT/ip/litaf.spice

* saved nodes
.save v(outp) v(outn) v(cmp)

* KLU is faster on this size of circuit (it breaks .noise only)
.option klu
.tran 2n {cycles * 250n} 0 10n
.control
* Each code runs from its own operating point, and the output is read after 80 cycles,
* when any initial state of the filter has settled to 1e-4.
let read_at = (cycles - 1) * 250n + 110n
let decide_at = (cycles - 1) * 250n + 180n
compose codes values 0 31 32 63 31
compose halves values 0 0 0 0 1
let out_mv = vector(5)
let decision = vector(5)
let k = 0
while k lt 5
  let code = codes[k]
  let half = halves[k]
  alterparam trim_code = $&code
  alterparam half_step = $&half
  reset
  run
  let held = v(outp) - v(outn)
  meas tran out_v find held at=$&read_at
  meas tran cmp_v find v(cmp) at=$&decide_at
  let out_mv[k] = out_v * 1000
  let decision[k] = floor(cmp_v / supply + 0.5)
  let k = k + 1
end
let out_mv_code0 = out_mv[0]
let out_mv_code31 = out_mv[1]
let out_mv_code32 = out_mv[2]
let out_mv_code63 = out_mv[3]
let out_mv_code31_half = out_mv[4]
let decision_code31 = decision[1]
let decision_code32 = decision[2]
let decision_code31_half = decision[4]
let trim_step_mv = (out_mv[3] - out_mv[0]) / 63
let half_step_mv = out_mv[4] - out_mv[1]
print out_mv_code0 out_mv_code31 out_mv_code32 out_mv_code63 out_mv_code31_half
print decision_code31 decision_code32 decision_code31_half
echo trim_step_mv = $&trim_step_mv
echo half_step_mv = $&half_step_mv
.endc
.end
