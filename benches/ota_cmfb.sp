* Litaf OTA gain with its clocked CMFB against the held CMFB of the per-draw deck

* The per-draw deck (blocks_ota.sp) holds each CMFB in phase 1 and ties the control node to
* out_cm - vcmo + vcmr through 10 Mohm, because a switched loop has no AC operating point.
* Here each amplifier runs twice in a capacitive stage of gain -1: once with its CMFB clocked
* by the IP's own phase drivers, once held as in the per-draw deck. The output steps between
* +-0.13 V a side, and the gain is the output step over the summing-node step, both read late
* in ph2 when the CMFB has settled, so the amplifier's offset drops out.
.param step=0.26

* supply, reference, bias and clocks
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias
.include $ROOT/benches/phases.inc
vcal cal 0 0
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd 0 clkdrv

* CMFB clocks held in phase 1
vhold1 hold1 0 {vdd}
vhold1b hold1b 0 0
vhold2 hold2 0 0
vhold2b hold2b 0 {vdd}

* differential input step around common mode 2 vcmi - vcmo, from 3.5 us
bsrc src 0 v = 2 * v(vcmi) - v(vcmo)
vstp swp src pwl(0 0 3.5u 0 3.52u {-step / 2} 5.8u {-step / 2} 5.82u {step / 2})
vstn swn src pwl(0 0 3.5u 0 3.52u {step / 2} 5.8u {step / 2} 5.82u {-step / 2})

* ota, clocked CMFB
cia swp ia 500f
cja swn ja 500f
cfa oap ia 500f
cga oan ja 500f
ria swp ia 1e12
rja swn ja 1e12
rfa oap ia 1e12
rga oan ja 1e12
xota_a ja ia oap oan cma vbn vbp vcn vcp vdd 0 ota
xcmfb_a oap oan cma vcmo vcmr p1 p1b p2 p2b vdd 0 cmfb

* ota, held CMFB
cib swp ib 500f
cjb swn jb 500f
cfb obp ib 500f
cgb obn jb 500f
rib swp ib 1e12
rjb swn jb 1e12
rfb obp ib 1e12
rgb obn jb 1e12
xota_b jb ib obp obn cmb vbn vbp vcn vcp vdd 0 ota
xcmfb_b obp obn cmb vcmo vcmr hold1 hold1b hold2 hold2b vdd 0 cmfb
bcmb cmxb 0 v = (v(obp) + v(obn)) / 2 - v(vcmo) + v(vcmr)
rcmb cmxb cmb 10meg

* ota_sum, clocked CMFB
cic swp ic 500f
cjc swn jc 500f
cfc ocp ic 500f
cgc ocn jc 500f
ric swp ic 1e12
rjc swn jc 1e12
rfc ocp ic 1e12
rgc ocn jc 1e12
xota_c jc ic ocp ocn cmc vbn vbp vcn vcp vdd 0 ota_sum
xcmfb_c ocp ocn cmc vcmo vcmr p1 p1b p2 p2b vdd 0 cmfb_sum

* ota_sum, held CMFB
cid swp id 500f
cjd swn jd 500f
cfd odp id 500f
cgd odn jd 500f
rid swp id 1e12
rjd swn jd 1e12
rfd odp id 1e12
rgd odn jd 1e12
xota_d jd id odp odn cmd vbn vbp vcn vcp vdd 0 ota_sum
xcmfb_d odp odn cmd vcmo vcmr hold1 hold1b hold2 hold2b vdd 0 cmfb_sum
bcmd cmxd 0 v = (v(odp) + v(odn)) / 2 - v(vcmo) + v(vcmr)
rcmd cmxd cmd 10meg

.save v(ia) v(ja) v(oap) v(oan) v(ib) v(jb) v(obp) v(obn) v(ic) v(jc) v(ocp) v(ocn)
+ v(id) v(jd) v(odp) v(odn)
.option reltol=1e-5
.tran 1n 7.8u 0 5n
.control
run
foreach stage a b c d
  let out = v(o{$stage}p) - v(o{$stage}n)
  let node = v(i{$stage}) - v(j{$stage})
  meas tran out1 find out at=5.74u
  meas tran out2 find out at=7.74u
  meas tran node1 find node at=5.74u
  meas tran node2 find node at=7.74u
  let gain_{$stage} = db(abs((out2 - out1) / (node2 - node1)))
end
echo "ota_gain_clocked_db = $&gain_a"
echo "ota_gain_held_db = $&gain_b"
let delta = gain_a - gain_b
echo "ota_cmfb_delta_db = $&delta"
echo "ota_sum_gain_clocked_db = $&gain_c"
echo "ota_sum_gain_held_db = $&gain_d"
let delta = gain_c - gain_d
echo "ota_sum_cmfb_delta_db = $&delta"
.endc
.end
