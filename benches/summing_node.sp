* Litaf summing-node bench: OTA4's virtual-ground common mode and tail voltage over one clock cycle

* parameters
.param ftone=100k amplitude=0.25 supply_start={vdd} ramp_time=1n trim_code=32 calibrate=0
.param cycles=24

* bench and device under test
.include $ROOT/benches/fixture.inc
.include $ROOT/ip/litaf.spice

* saved nodes
.save v(xdut.g4p) v(xdut.g4n) v(xdut.xota4.tail) v(xdut.vcmi)

* KLU is faster on this size of circuit (it breaks .noise only)
.option klu
.tran 1n {cycles * 250n}
.control
run
let from = 23 * 250n
let to = 24 * 250n
let summing_cm = (v(xdut.g4p) + v(xdut.g4n)) / 2 - v(xdut.vcmi)
meas tran summing_low min summing_cm from=$&from to=$&to
meas tran summing_high max summing_cm from=$&from to=$&to
meas tran tail_low min v(xdut.xota4.tail) from=$&from to=$&to
meas tran tail_high max v(xdut.xota4.tail) from=$&from to=$&to
let summing_cm_min_mv = summing_low * 1000
let summing_cm_max_mv = summing_high * 1000
let tail_min_v = tail_low
let tail_max_v = tail_high
print summing_cm_min_mv summing_cm_max_mv tail_min_v tail_max_v
.endc
.end
