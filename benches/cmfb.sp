* Litaf CMFB bench: output common mode of an ota and an ota_sum stage, each held by its own CMFB cell

* Each amplifier is an inverting stage of gain -1 through 1 Tohm resistors, fed at the
* common mode that puts its inputs at vcmi, as in the OTA bench. Its CMFB cell is clocked
* at 4 MHz through the clock drivers and is the only thing that holds the output common
* mode. The operating point is taken with both outputs at vcmo and the control node at
* vss, so Cc starts about vcmr off its charge and the run shows the loop pulling the
* output common mode back from the top of its range. The inputs keep vcmi throughout.

* parameters
.param cycles=60
.param tstop={cycles * 250n}
.param vcm={vdd / 2}
.csparam cycles_run={cycles}

.include $ROOT/benches/phases.inc
.include $ROOT/ip/bias.spice
.include $ROOT/ip/clkdrv.spice
.include $ROOT/ip/ota.spice
.include $ROOT/ip/ota_sum.spice

* supply, reference, bias and clock drivers
vdd vdd 0 {vdd}
iref vdd iref 10u
vcal cal 0 0
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd 0 clkdrv

* stage input common mode 2 vcmi - vcmo
bsrc src 0 v = 2 * v(vcmi) - v(vcmo)

* ota with cmfb
rip_a src a_inn 1e12
rin_a src a_inp 1e12
rfp_a a_outp a_inn 1e12
rfn_a a_outn a_inp 1e12
xota_a a_inp a_inn a_outp a_outn a_cmc vbn vbp vcn vcp vdd 0 ota
xcmfb_a a_outp a_outn a_cmc vcmo vcmr p1 p1b p2 p2b vdd 0 cmfb

* ota_sum with cmfb_sum
rip_s src s_inn 1e12
rin_s src s_inp 1e12
rfp_s s_outp s_inn 1e12
rfn_s s_outn s_inp 1e12
xota_s s_inp s_inn s_outp s_outn s_cmc vbn vbp vcn vcp vdd 0 ota_sum
xcmfb_s s_outp s_outn s_cmc vcmo vcmr p1 p1b p2 p2b vdd 0 cmfb_sum

* start: outputs at vcmo, control nodes at vss
.ic v(a_outp)={vcm} v(a_outn)={vcm} v(a_cmc)=0 v(s_outp)={vcm} v(s_outn)={vcm} v(s_cmc)=0

.save v(vcmo) v(a_outp) v(a_outn) v(s_outp) v(s_outn)
.tran 5n {tstop}

.control
run
linearize

* common-mode error at the end of ph1 (115 ns) and of ph2 (240 ns) in every cycle
let count = 2 * cycles_run
let error_cmfb = vector(count)
let error_cmfb_sum = vector(count)
let n = 0
while n < count
  let k = (floor(n / 2) * 250 + 115 + 125 * (n - 2 * floor(n / 2))) / 5
  let error_cmfb[n] = (v(a_outp)[k] + v(a_outn)[k]) / 2 - v(vcmo)[k]
  let error_cmfb_sum[n] = (v(s_outp)[k] + v(s_outn)[k]) / 2 - v(vcmo)[k]
  let n = n + 1
end

* worst error over the last ten cycles, and the cycles until it stays inside 20 mV
foreach cell cmfb cmfb_sum
  let error = error_{$cell}
  let worst = 1e3 * vecmax(abs(error[count - 20, count - 1]))
  let end_ph1 = 1e3 * error[count - 2]
  let end_ph2 = 1e3 * error[count - 1]
  let last_outside = -1
  let n = 0
  while n < count
    if abs(error[n]) > 0.02
      let last_outside = n
    end
    let n = n + 1
  end
  let settle = floor((last_outside + 1) / 2) + 1
  echo "{$cell}_end_ph1_mv = $&end_ph1"
  echo "{$cell}_end_ph2_mv = $&end_ph2"
  echo "{$cell}_cm_error_mv = $&worst"
  echo "{$cell}_settle_cycles = $&settle"
end
.endc
.end
