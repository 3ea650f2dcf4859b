* Writes samples.txt: the input pins at the fall of ph1e (114 ns into each cycle)
* and the held output late in the next ph1 (110 ns), one line a cycle of the record.
* Needs a transient with a 2 ns step, and settle_cycles, record_cycles and tone_hz as .csparam.
.control
linearize v(inp) v(inn) v(outp) v(outn)
set simplot = $curplot
let first = settle_cycles
let count = record_cycles
let tone = tone_hz
setplot new
let count = {$simplot}.count
let first = {$simplot}.first
let tone = {$simplot}.tone
let idx = vector(count)
setscale idx
let tin = vector(count)
let vin = vector(count)
let tout = vector(count)
let vout = vector(count)
let ftone = vector(count)
let n = 0
while n < count
  let kin = ((first + n) * 250 + 114) / 2
  let kout = ((first + n + 1) * 250 + 110) / 2
  let tin[n] = {$simplot}.time[kin]
  let vin[n] = {$simplot}.v(inp)[kin] - {$simplot}.v(inn)[kin]
  let tout[n] = {$simplot}.time[kout]
  let vout[n] = {$simplot}.v(outp)[kout] - {$simplot}.v(outn)[kout]
  let ftone[n] = tone
  let n = n + 1
end
set wr_singlescale
set wr_vecnames
wrdata samples.txt tin vin tout vout ftone
setplot {$simplot}
.endc
