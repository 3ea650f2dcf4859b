* Litaf edge bench, 200 kHz tone at the band edge: gain

* parameters
.param ftone=200k settle=80 record=40
.param amplitude=0.25 supply_start={vdd} ramp_time=1n trim_code=32 calibrate=0
.param tstop={(settle + record + 1) * 250n}
.csparam tone_hz={ftone}
.csparam settle_cycles={settle}
.csparam record_cycles={record}

* bench and device under test
.include $ROOT/benches/fixture.inc
.include $ROOT/ip/litaf.spice

* saved nodes
.save v(inp) v(inn) v(outp) v(outn) i(vdd)

.tran 2n {tstop}
.control
run
.endc
.include $ROOT/benches/record.inc
.end
