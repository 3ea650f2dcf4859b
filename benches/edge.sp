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

* The record needs a 2 ns print step, but internal steps may reach 10 ns between the
* clock edges: that halves the run and moves the gain by under 0.001 dB. KLU is faster on
* this size of circuit (it breaks .noise only).
.option klu
.tran 2n {tstop} 0 10n
.control
run
.endc
.include $ROOT/benches/record.inc
.end
