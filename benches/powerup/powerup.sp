* Litaf power-up calibration: the whole filter on transistors with litaf_cal's RTL in d_cosim

* The supply ramps over 10 us with cal high and the input held at the common mode. The
* power-on reset releases the sequencer at 12 us, the start of cycle 48, and the run goes on
* 20 cycles past the 328 that the search needs.
.param ftone=100k amplitude=0 supply_start=0 ramp_time=10u
.param release_cycle=48 after=20
.param tstop={(release_cycle + 328 + after + 1) * 250n}
.csparam cycles_run={release_cycle + 328 + after}
.csparam release_cycle={release_cycle}

* filter, supply, clocks and loads
.include $ROOT/benches/filter.inc
.include $ROOT/ip/litaf.spice

* power-on reset and calibration request, each through 1 kohm
vrst rst_src 0 pwl(0 0 {release_cycle * 250n} 0 {release_cycle * 250n + 1n} {vdd})
vcal cal_src 0 pwl(0 0 {ramp_time} {vdd})
rrst rst_src rst 1k
rcal cal_src cal 1k

* sequencer: the rising edge of ph2 clocks it, so the comparator's decision is settled
aclk [ph2 rst cal cmp] [dclk drst dcal dcmp] to_logic
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
aseq [dclk drst dcal dcmp] [dt5 dt4 dt3 dt2 dt1 dt0 dhalf ddone] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/powerup/litaf_cal_cosim.vvp"]
aout [dt5 dt4 dt3 dt2 dt1 dt0 dhalf ddone] [t5_drv t4_drv t3_drv t2_drv t1_drv t0_drv half_drv done] to_pin
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rt5 t5_drv trim5 1k
rt4 t4_drv trim4 1k
rt3 t3_drv trim3 1k
rt2 t2_drv trim2 1k
rt1 t1_drv trim1 1k
rt0 t0_drv trim0 1k
rhalf half_drv half 1k
cdone done 0 5f

* saved nodes
.save v(outp) v(outn) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half) v(done)

.option klu xtrtol=7
.tran 2n {tstop} 0 10n
.control
run
linearize
set simplot = $curplot
let count = cycles_run
let first = release_cycle
let threshold = 0.5 * supply
setplot new
let count = {$simplot}.count
let first = {$simplot}.first
let threshold = {$simplot}.threshold
let idx = vector(count)
setscale idx
let cycle = vector(count)
let w = vector(count)
let code = vector(count)
let half_on = vector(count)
let done_on = vector(count)

* held output and sequencer pins late in ph1 of every cycle, counted from the release
let n = 0
while n < count
  let k = (n * 250 + 110) / 2
  let level = {$simplot}.v(done)[k]
  let cycle[n] = n - first
  let w[n] = {$simplot}.v(outp)[k] - {$simplot}.v(outn)[k]
  let code[n] = 32 * ({$simplot}.v(trim5)[k] gt threshold) + 16 * ({$simplot}.v(trim4)[k] gt threshold)
  let code[n] = code[n] + 8 * ({$simplot}.v(trim3)[k] gt threshold) + 4 * ({$simplot}.v(trim2)[k] gt threshold)
  let code[n] = code[n] + 2 * ({$simplot}.v(trim1)[k] gt threshold) + ({$simplot}.v(trim0)[k] gt threshold)
  let half_on[n] = {$simplot}.v(half)[k] gt threshold
  let done_on[n] = level gt threshold
  let n = n + 1
end
set wr_singlescale
set wr_vecnames
wrdata powerup.txt cycle w code half_on done_on
.endc
.end
