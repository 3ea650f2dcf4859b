* Litaf trim bench: held output and comparator decision in calibration, at trim codes 0, 31, 32 and 63

* parameters
* Calibration is on, so the input plates take vcmo: the 1 Vpp tone on the pins must not
* reach the output.
.param ftone=100k amplitude=0.25 supply_start={vdd} ramp_time=1n trim_code=32 calibrate=1
.param cycles=12

* bench and device under test
.include $ROOT/benches/fixture.inc
.include $ROOT/ip/litaf.spice

* saved nodes
.save v(outp) v(outn) v(cmp)

.tran 2n {cycles * 250n}
.control
* Each code runs from its own operating point. The summer has no memory, so a few
* cycles settle the output of a code.
foreach code 0 31 32 63
  alterparam trim_code = $code
  reset
  run
  let held = v(outp) - v(outn)
  meas tran out_v find held at=2860n
  meas tran cmp_v find v(cmp) at=2930n
  let out_mv_code$code = out_v * 1000
  let decision_code$code = floor(cmp_v / supply + 0.5)
  print out_mv_code$code decision_code$code
end
.endc
.end
