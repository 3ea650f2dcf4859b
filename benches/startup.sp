* Litaf start-up bench: 10 us supply ramp, then cycles until every OTA output common mode holds

* parameters
.param ftone=100k amplitude=0 supply_start=0 ramp_time=10u trim_code=32 calibrate=0
.param cycles=150
.param tstop={cycles * 250n}
.csparam cycles_run={cycles}

* bench and device under test, input held at the common mode
.include $ROOT/benches/fixture.inc
.include $ROOT/ip/litaf.spice

* saved nodes
.save v(xdut.f1p) v(xdut.f1n) v(xdut.sp) v(xdut.sn) v(xdut.f2p) v(xdut.f2n) v(outp) v(outn) v(xdut.vcmo)

* KLU is faster on this size of circuit (it breaks .noise only)
.option klu
.tran 5n {tstop}
.control
run
linearize
set simplot = $curplot
let count = cycles_run
setplot new
let count = {$simplot}.count
let idx = vector(2 * count)
setscale idx
let t = vector(2 * count)
let cm1 = vector(2 * count)
let cm2 = vector(2 * count)
let cm3 = vector(2 * count)
let cm4 = vector(2 * count)

* end of ph1 (115 ns) and end of ph2 (240 ns) of every cycle
let n = 0
while n < 2 * count
  let k = (floor(n / 2) * 250 + 115 + 125 * (n - 2 * floor(n / 2))) / 5
  let t[n] = {$simplot}.time[k]
  let ref = {$simplot}.v(xdut.vcmo)[k]
  let cm1[n] = ({$simplot}.v(xdut.f1p)[k] + {$simplot}.v(xdut.f1n)[k]) / 2 - ref
  let cm2[n] = ({$simplot}.v(xdut.sp)[k] + {$simplot}.v(xdut.sn)[k]) / 2 - ref
  let cm3[n] = ({$simplot}.v(xdut.f2p)[k] + {$simplot}.v(xdut.f2n)[k]) / 2 - ref
  let cm4[n] = ({$simplot}.v(outp)[k] + {$simplot}.v(outn)[k]) / 2 - ref
  let n = n + 1
end
set wr_singlescale
set wr_vecnames
wrdata startup.txt t cm1 cm2 cm3 cm4
.endc
.end
