* Litaf passband bench, 1 Vpp differential 100 kHz tone: gain, THD and supply power

* parameters
.param ftone=100k settle=80 record=80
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
let from = settle_cycles * 250n
let to = (settle_cycles + record_cycles) * 250n
meas tran supply_current avg i(vdd) from=$&from to=$&to
let power_mw = -supply_current * supply * 1000
print power_mw
.endc
.include $ROOT/benches/record.inc
.end
