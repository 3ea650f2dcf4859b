* OTA DC gain across the +-0.26 V swing per side, supply current and output common mode
* include
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/ota.spice
.include ip/ota_sum.spice
.include ip/cmfb.spice
.include ip/cmfb_sum.spice
* options
.option num_threads=1 reltol=1e-5
.temp 27
* parameters
.param vsup=1.8 vcmo={vsup/2} vcmi={5*vsup/9}
* sources: supply (the OTAs on vdda1 / vdda4 so their current is read alone), bench-only bias stand-in, ladder voltages
vdd vdd 0 {vsup}
vdda1 vdda1 0 {vsup}
vdda4 vdda4 0 {vsup}
ibn vdd vbn 10u
xrn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibc vdd vcn 10u
xrc vcn vcn sc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsc sc 0 0.25
ibp vbp 0 10u
xrp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
icp vcp 0 10u
xrcp vcp vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsp vdd sp 0.25
vcm vcmo 0 {vcmo}
* clocks held in phase 1 (at DC the CMFB switches only decide which Cs bank is in parallel with Cc)
vp1 ph1 0 {vsup}
vp1b ph1b 0 0
vp2 ph2 0 0
vp2b ph2b 0 {vsup}
* inverting stage with 1 Tohm resistors (no load on a ~5 Mohm output); source common mode 2 vcmi - vcmo puts the inputs
* at vcmi. The gain is read as (outp - outn)/(inp - inn) from an AC run at 1 mHz at each DC swing point.
vsp_ ssp 0 dc {2*vcmi - vcmo} ac 0.5
vsn_ ssn 0 dc {2*vcmi - vcmo} ac -0.5
* device under test: ota (x1) and ota_sum (x4), each in its own inverting stage
rip1 ssp inn1 1e12
rin1 ssn inp1 1e12
rfp1 outp1 inn1 1e12
rfn1 outn1 inp1 1e12
x1 inp1 inn1 outp1 outn1 cmc1 vbn vbp vcn vcp vdda1 0 ota
xc1 outp1 outn1 cmc1 vcmo vbn ph1 ph1b ph2 ph2b vdda1 0 cmfb
rip4 ssp inn4 1e12
rin4 ssn inp4 1e12
rfp4 outp4 inn4 1e12
rfn4 outn4 inp4 1e12
x4 inp4 inn4 outp4 outn4 cmc4 vbn vbp vcn vcp vdda4 0 ota_sum
xc4 outp4 outn4 cmc4 vcmo vbn ph1 ph1b ph2 ph2b vdda4 0 cmfb_sum
* bench-only DC path for the floating CMFB node: in transient the SC CMFB settles at out_cm - cmc = vcmo - vbn, so cmc is
* tied through 10 Mohm (low enough that junction leakage at 125 C drops < 1 mV on it) to a source at exactly that value
bcm1 cmx1 0 v = (v(outp1)+v(outn1))/2 - v(vcmo) + v(vbn)
rcm1 cmx1 cmc1 1e7
bcm4 cmx4 0 v = (v(outp4)+v(outn4))/2 - v(vcmo) + v(vbn)
rcm4 cmx4 cmc4 1e7
* saved nodes
.save vdd vcmo inp1 inn1 outp1 outn1 inp4 inn4 outp4 outn4 cmc1 cmc4 x1.f1 x4.f1 x1.tail x4.tail vbn vdda1#branch vdda4#branch
.control
set gmin1 = 1e9
set gmin4 = 1e9
set g01 = 0
set g04 = 0
op
* source common mode 2 vcmi - vcmo = (11/18) VDD, read from the supply so the deck runs at any corner
let vcmsrc = v(vdd)*11/18
set vcmsrc = "$&vcmsrc"
* ngspice keeps each analysis in its own plot, so results are carried across in shell variables
foreach x -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  let dv = $x * 0.26
  alter vsp_ dc = $vcmsrc - dv
  alter vsn_ dc = $vcmsrc + dv
  op
  let vo1 = (v(outp1) - v(outn1))/2
  let vo4 = (v(outp4) - v(outn4))/2
  set vo1 = "$&vo1"
  set vo4 = "$&vo4"
  ac lin 1 1e-3 1e-3
  let a1 = db(mag((v(outp1)-v(outn1))/(v(inp1)-v(inn1))))
  let a4 = db(mag((v(outp4)-v(outn4))/(v(inp4)-v(inn4))))
  echo "swing per side $vo1 V: ota gain_db = $&a1 ; ota_sum ($vo4 V) gain_db = $&a4"
  if a1 < $gmin1
    set gmin1 = "$&a1"
  end
  if a4 < $gmin4
    set gmin4 = "$&a4"
  end
  if $x = 0
    set g01 = "$&a1"
    set g04 = "$&a4"
  end
end
alter vsp_ dc = $vcmsrc
alter vsn_ dc = $vcmsrc
op
let i1 = -i(vdda1)*1e6
let i4 = -i(vdda4)*1e6
let cm1 = (v(outp1)+v(outn1))/2
let cm4 = (v(outp4)+v(outn4))/2
let dcmc1 = (v(cmc1) - v(vbn))*1e3
let dcmc4 = (v(cmc4) - v(vbn))*1e3
let fold1 = v(x1.f1)
let tail1 = v(x1.tail)
let tail4 = v(x4.tail)
echo "ota: gain_min_db = $gmin1"
echo "ota: gain_0_db = $g01"
echo "ota: supply_ua = $&i1"
echo "ota: out_cm_v = $&cm1  (cmc - vbn = $&dcmc1 mV; fold node $&fold1 V; tail $&tail1 V)"
echo "ota_sum: gain_min_db = $gmin4"
echo "ota_sum: gain_0_db = $g04"
echo "ota_sum: supply_ua = $&i4"
echo "ota_sum: out_cm_v = $&cm4  (cmc - vbn = $&dcmc4 mV; tail $&tail4 V)"
set gmin = $gmin1
if $gmin4 < $gmin1
  set gmin = $gmin4
end
echo "gain_min_db = $gmin"
echo "gain_0_db = $g01"
.endc
.end
