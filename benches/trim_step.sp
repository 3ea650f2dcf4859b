* Litaf trim bench: held output with the input at common mode, at trim codes 0, 31, 32 and 63

* parameters
.param ftone=100k amplitude=0 supply_start={vdd} ramp_time=1n trim_code=32
.param cycles=12

* bench and device under test
.include $ROOT/benches/fixture.inc
.include $ROOT/ip/litaf.spice

* saved nodes
.save v(outp) v(outn)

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
  let out_mv_code$code = out_v * 1000
  print out_mv_code$code
end
.endc
.end
