* comparator decisions, gain, decision time and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/preamp.spice
.include ip/latch.spice

* options
.option num_threads=1
.temp 27

* parameters
.param vsup=1.8
.param vin=0.2m
.param tr=0.5n
.param per=250n
.param tcal=610n

* supply, ladder and bias stand-ins
vsup vdd 0 dc {vsup}
vsupo vddo 0 dc {vsup}
vcm vcmo 0 dc {vsup/2}
vtop vref 0 dc {vsup}
iref vref vbn dc 10u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phases through 50 ohm
vph1e ph1e_s 0 pulse(0 {vsup} 0 {tr} {tr} {114n-tr} {per})
vph1eb ph1eb_s 0 pulse({vsup} 0 0 {tr} {tr} {114n-tr} {per})
vph2 ph2_s 0 pulse(0 {vsup} 125n {tr} {tr} {117n-tr} {per})
vph2b ph2b_s 0 pulse({vsup} 0 125n {tr} {tr} {117n-tr} {per})
vcal cal_s 0 pwl(0 0 {tcal} 0 {tcal+tr} {vsup})
vcalb calb_s 0 pwl(0 {vsup} {tcal} {vsup} {tcal+tr} 0)
vclk clk_s 0 pulse(0 {vsup} {2*per+117n} {tr} {tr} {133n-tr} {per})
rph1e ph1e_s ph1e 50
rph1eb ph1eb_s ph1eb 50
rph2 ph2_s ph2 50
rph2b ph2b_s ph2b 50
rcal cal_s cal 50
rcalb calb_s calb 50
rclk clk_s clk 50

* filter output stand-in, new value during each ph2
vwp wp_s 0 pwl(0 {vsup/2} 630n {vsup/2} 631n {vsup/2+vin/2} 880n {vsup/2+vin/2} 881n {vsup/2-vin/2}
+ 1130n {vsup/2-vin/2} 1131n {vsup/2+vin/2} 1380n {vsup/2+vin/2} 1381n {vsup/2-vin/2})
vwn wn_s 0 pwl(0 {vsup/2} 630n {vsup/2} 631n {vsup/2-vin/2} 880n {vsup/2-vin/2} 881n {vsup/2+vin/2}
+ 1130n {vsup/2+vin/2} 1131n {vsup/2-vin/2} 1380n {vsup/2-vin/2} 1381n {vsup/2+vin/2})
rwp wp_s wp 100
rwn wn_s wn 100
cwp wp 0 1p
cwn wn 0 1p

* device under test, then a copy given a 10 mV input offset
xpre wp wn lp ln ph1e ph1eb ph2 ph2b cal calb vbn vcmo vdd 0 preamp
xlat lp ln clk q qb vdd 0 latch
cq q 0 5f
cqb qb 0 5f
xpreo wp wn lpo lno ph1e ph1eb ph2 ph2b cal calb vbn vcmo vddo 0 preamp
xlato lpo lno clk qo qbo vddo 0 latch
cqo qo 0 5f
cqbo qbo 0 5f

* saved nodes
.save v(vbn) v(lp) v(ln) v(q) v(lpo) v(lno) v(qo) v(vdd) i(vsup)

.control
* a failed operating point would silently start the transient from a guess
set opok = 0
op
if v(vbn) gt 0.3
  set opok = 1
end
echo op_ok = $opok

* offset in series with the gate of one input device, inside the auto-zero loop
let dv = @m.xpreo.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.01
alter @m.xpreo.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&dv

tran 0.05n 1900n

let vs = v(vdd)[0]
let vin = 0.2m
let tck = 2*250n + 117n + 0.25n
let pass = 1
if $opok eq 0
  let pass = 0
end
let dmax = 0
let dl = v(lp) - v(ln)
let dlo = v(lpo) - v(lno)

* four decisions, alternating sign
let k = 1
while k le 4
  let t0 = tck + k*250n
  let tp = t0 - 5n
  let tq = t0 + 240n
  let want = k % 2
  meas tran qpre find v(q) at=$&tp
  meas tran qn find v(q) at=$&tq
  meas tran qs find v(qo) at=$&tq
  let gn = qn gt vs/2
  let gs = qs gt vs/2
  if gn ne want
    let pass = 0
  end
  if gs ne want
    let pass = 0
  end
  echo decision $&k : input_positive $&want q $&gn q_with_offset $&gs

  * time only the decisions that move q
  let moved = (qpre gt vs/2) ne want
  if moved and (gn eq want)
    if want eq 1
      meas tran tdec when v(q)=$&vs*0.9 rise=1 td=$&t0
    else
      meas tran tdec when v(q)=$&vs*0.1 fall=1 td=$&t0
    end
    let dns = (tdec - t0)*1e9
    if dns gt dmax
      let dmax = dns
    end
  end
  let k = k + 1
end

* latch inputs just before ph1e falls, positive then negative input
let ta = tck + 250n - 6n
let tb = tck + 500n - 6n
meas tran dpos find dl at=$&ta
meas tran dneg find dl at=$&tb
meas tran dposo find dlo at=$&ta
meas tran dnego find dlo at=$&tb
let gain = (dpos - dneg)/(2*vin)
let offset_uv = (dpos + dneg)/2/gain*1e6
let offset_injected_uv = (dposo + dnego)/2/gain*1e6

meas tran iidle avg i(vsup) from=100n to=600n
meas tran iact avg i(vsup) from=1000n to=1250n
let idle_ua = -iidle*1e6
let active_ua = -iact*1e6
let decision_ns = dmax

echo gain = $&gain
echo decision_ns = $&decision_ns
echo offset_uv = $&offset_uv
echo offset_injected_uv = $&offset_injected_uv
echo idle_ua = $&idle_ua
echo active_ua = $&active_ua
echo pass = $&pass
.endc
.end
