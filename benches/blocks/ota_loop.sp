* OTA1 and OTA4 differential and common-mode loop gain in each phase, ideal capacitors
* include
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/ota.spice
.include ip/ota_sum.spice
.include ip/cmfb.spice
.include ip/cmfb_sum.spice
* options
.option num_threads=1
.temp 27
* parameters: unit capacitor C = 53 fF; capacitors are per side
.param vsup=1.8 vcmo={vsup/2} vcmi={5*vsup/9} C=53f
* sources: supply, bench-only bias stand-in (10 uA into the reference devices that define vbn, vcn, vbp and vcp), ladder voltages
vdd vdd 0 {vsup}
vdda vdda 0 {vsup}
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
vx vx 0 {2*vcmi - vcmo}
* clocks held static: phase-1 set (p1) and phase-2 set (p2)
vh1 hi 0 {vsup}
vh0 lo 0 0
* device under test: each OTA is drawn as its two halves (core and CMFB, exactly as inside the cell) so that the CMFB loop
* can be broken at the control node; the differential loop is broken at the output pins (a = OTA side, b = network side).
* Bench-only DC paths (poles below 20 Hz, crossover is at MHz): 10 Gohm from each summing node to vx and to the output
* (puts the summing node at vcmi), and 10 Mohm (pole near 80 kHz; low enough for 125 C leakage) from the CMFB node to the value the SC CMFB reaches in transient
* (out_cm - vcmo + vbn).
* o1p1: ota, phase 1: CF = 17 C, summing node to ground 1.9 C, load 2*C
xc_o1p1 ip_o1p1 in_o1p1 ap_o1p1 an_o1p1 cg_o1p1 vbn vbp vcn vcp vdda 0 ota
xf_o1p1 ap_o1p1 an_o1p1 cc_o1p1 vcmo vbn hi lo lo hi vdda 0 cmfb
vdp_o1p1 bp_o1p1 ap_o1p1 dc 0 ac 0.5
vdn_o1p1 bn_o1p1 an_o1p1 dc 0 ac -0.5
idp_o1p1 0 ap_o1p1 dc 0 ac 0
idn_o1p1 0 an_o1p1 dc 0 ac 0
vcc_o1p1 cg_o1p1 cc_o1p1 dc 0 ac 1
icc_o1p1 0 cc_o1p1 dc 0 ac 0
cfp_o1p1 bp_o1p1 in_o1p1 {17*C}
cfn_o1p1 bn_o1p1 ip_o1p1 {17*C}
cgp_o1p1 in_o1p1 0 {1.9*C}
cgn_o1p1 ip_o1p1 0 {1.9*C}
clp_o1p1 bp_o1p1 0 {2*C}
cln_o1p1 bn_o1p1 0 {2*C}
rfp_o1p1 bp_o1p1 in_o1p1 1e10
rfn_o1p1 bn_o1p1 ip_o1p1 1e10
rgp_o1p1 in_o1p1 vx 1e10
rgn_o1p1 ip_o1p1 vx 1e10
bcm_o1p1 cmx_o1p1 0 v = (v(ap_o1p1)+v(an_o1p1))/2 - v(vcmo) + v(vbn)
rcm_o1p1 cmx_o1p1 cc_o1p1 1e7
* o1p2: ota, phase 2: CF = 22 C, summing node to ground 2.44 C, load 2*C
xc_o1p2 ip_o1p2 in_o1p2 ap_o1p2 an_o1p2 cg_o1p2 vbn vbp vcn vcp vdda 0 ota
xf_o1p2 ap_o1p2 an_o1p2 cc_o1p2 vcmo vbn lo hi hi lo vdda 0 cmfb
vdp_o1p2 bp_o1p2 ap_o1p2 dc 0 ac 0.5
vdn_o1p2 bn_o1p2 an_o1p2 dc 0 ac -0.5
idp_o1p2 0 ap_o1p2 dc 0 ac 0
idn_o1p2 0 an_o1p2 dc 0 ac 0
vcc_o1p2 cg_o1p2 cc_o1p2 dc 0 ac 1
icc_o1p2 0 cc_o1p2 dc 0 ac 0
cfp_o1p2 bp_o1p2 in_o1p2 {22*C}
cfn_o1p2 bn_o1p2 ip_o1p2 {22*C}
cgp_o1p2 in_o1p2 0 {2.44*C}
cgn_o1p2 ip_o1p2 0 {2.44*C}
clp_o1p2 bp_o1p2 0 {2*C}
cln_o1p2 bn_o1p2 0 {2*C}
rfp_o1p2 bp_o1p2 in_o1p2 1e10
rfn_o1p2 bn_o1p2 ip_o1p2 1e10
rgp_o1p2 in_o1p2 vx 1e10
rgn_o1p2 ip_o1p2 vx 1e10
bcm_o1p2 cmx_o1p2 0 v = (v(ap_o1p2)+v(an_o1p2))/2 - v(vcmo) + v(vbn)
rcm_o1p2 cmx_o1p2 cc_o1p2 1e7
* o4p2: ota_sum, phase 2: CF = 4 C, summing node to ground 12.9 C, load 1p+30f
xc_o4p2 ip_o4p2 in_o4p2 ap_o4p2 an_o4p2 cg_o4p2 vbn vbp vcn vcp vdda 0 ota_sum
xf_o4p2 ap_o4p2 an_o4p2 cc_o4p2 vcmo vbn lo hi hi lo vdda 0 cmfb_sum
vdp_o4p2 bp_o4p2 ap_o4p2 dc 0 ac 0.5
vdn_o4p2 bn_o4p2 an_o4p2 dc 0 ac -0.5
idp_o4p2 0 ap_o4p2 dc 0 ac 0
idn_o4p2 0 an_o4p2 dc 0 ac 0
vcc_o4p2 cg_o4p2 cc_o4p2 dc 0 ac 1
icc_o4p2 0 cc_o4p2 dc 0 ac 0
cfp_o4p2 bp_o4p2 in_o4p2 {4*C}
cfn_o4p2 bn_o4p2 ip_o4p2 {4*C}
cgp_o4p2 in_o4p2 0 {12.9*C}
cgn_o4p2 ip_o4p2 0 {12.9*C}
clp_o4p2 bp_o4p2 0 {1p+30f}
cln_o4p2 bn_o4p2 0 {1p+30f}
rfp_o4p2 bp_o4p2 in_o4p2 1e10
rfn_o4p2 bn_o4p2 ip_o4p2 1e10
rgp_o4p2 in_o4p2 vx 1e10
rgn_o4p2 ip_o4p2 vx 1e10
bcm_o4p2 cmx_o4p2 0 v = (v(ap_o4p2)+v(an_o4p2))/2 - v(vcmo) + v(vbn)
rcm_o4p2 cmx_o4p2 cc_o4p2 1e7
* o4p1: ota_sum, phase 1: CF = 4 C, summing node to ground 1.0 C, load 1p+4*C+30f
xc_o4p1 ip_o4p1 in_o4p1 ap_o4p1 an_o4p1 cg_o4p1 vbn vbp vcn vcp vdda 0 ota_sum
xf_o4p1 ap_o4p1 an_o4p1 cc_o4p1 vcmo vbn hi lo lo hi vdda 0 cmfb_sum
vdp_o4p1 bp_o4p1 ap_o4p1 dc 0 ac 0.5
vdn_o4p1 bn_o4p1 an_o4p1 dc 0 ac -0.5
idp_o4p1 0 ap_o4p1 dc 0 ac 0
idn_o4p1 0 an_o4p1 dc 0 ac 0
vcc_o4p1 cg_o4p1 cc_o4p1 dc 0 ac 1
icc_o4p1 0 cc_o4p1 dc 0 ac 0
cfp_o4p1 bp_o4p1 in_o4p1 {4*C}
cfn_o4p1 bn_o4p1 ip_o4p1 {4*C}
cgp_o4p1 in_o4p1 0 {1.0*C}
cgn_o4p1 ip_o4p1 0 {1.0*C}
clp_o4p1 bp_o4p1 0 {1p+4*C+30f}
cln_o4p1 bn_o4p1 0 {1p+4*C+30f}
rfp_o4p1 bp_o4p1 in_o4p1 1e10
rfn_o4p1 bn_o4p1 ip_o4p1 1e10
rgp_o4p1 in_o4p1 vx 1e10
rgn_o4p1 ip_o4p1 vx 1e10
bcm_o4p1 cmx_o4p1 0 v = (v(ap_o4p1)+v(an_o4p1))/2 - v(vcmo) + v(vbn)
rcm_o4p1 cmx_o4p1 cc_o4p1 1e7
* saved nodes
.save ap_o1p1 an_o1p1 bp_o1p1 bn_o1p1 cg_o1p1 cc_o1p1 vdp_o1p1#branch vdn_o1p1#branch vcc_o1p1#branch ap_o1p2 an_o1p2 bp_o1p2 bn_o1p2 cg_o1p2 cc_o1p2 vdp_o1p2#branch vdn_o1p2#branch vcc_o1p2#branch ap_o4p2 an_o4p2 bp_o4p2 bn_o4p2 cg_o4p2 cc_o4p2 vdp_o4p2#branch vdn_o4p2#branch vcc_o4p2#branch ap_o4p1 an_o4p1 bp_o4p1 bn_o4p1 cg_o4p1 cc_o4p1 vdp_o4p1#branch vdn_o4p1#branch vcc_o4p1#branch vdda#branch
.control
op
let iota = -i(vdda)
print iota
print v(ap_o1p1) v(an_o1p1) v(cc_o1p1) v(ip_o1p1)
print v(ap_o1p2) v(an_o1p2) v(cc_o1p2) v(ip_o1p2)
print v(ap_o4p2) v(an_o4p2) v(cc_o4p2) v(ip_o4p2)
print v(ap_o4p1) v(an_o4p1) v(cc_o4p1) v(ip_o4p1)
* run 1: voltage injection
ac dec 40 1k 2g
* run 2: current injection
alter @vdp_o1p1[acmag] = 0
alter @vdn_o1p1[acmag] = 0
alter @vcc_o1p1[acmag] = 0
alter @idp_o1p1[acmag] = 0.5
alter @idn_o1p1[acmag] = -0.5
alter @icc_o1p1[acmag] = 1
alter @vdp_o1p2[acmag] = 0
alter @vdn_o1p2[acmag] = 0
alter @vcc_o1p2[acmag] = 0
alter @idp_o1p2[acmag] = 0.5
alter @idn_o1p2[acmag] = -0.5
alter @icc_o1p2[acmag] = 1
alter @vdp_o4p2[acmag] = 0
alter @vdn_o4p2[acmag] = 0
alter @vcc_o4p2[acmag] = 0
alter @idp_o4p2[acmag] = 0.5
alter @idn_o4p2[acmag] = -0.5
alter @icc_o4p2[acmag] = 1
alter @vdp_o4p1[acmag] = 0
alter @vdn_o4p1[acmag] = 0
alter @vcc_o4p1[acmag] = 0
alter @idp_o4p1[acmag] = 0.5
alter @idn_o4p1[acmag] = -0.5
alter @icc_o4p1[acmag] = 1
ac dec 40 1k 2g
let pmdm_min = 1000
let pmcm_min = 1000
* o1p1: Tv = -v(a)/v(b), Ti = (iz + i(probe))/(-i(probe)), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(ap_o1p1) - ac1.v(an_o1p1))/(ac1.v(bp_o1p1) - ac1.v(bn_o1p1))
let idm = ac2.i(vdp_o1p1) - ac2.i(vdn_o1p1)
let ti = (1 + idm)/(-idm)
let tdm_o1p1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(cc_o1p1)/ac1.v(cg_o1p1)
let ti = (1 + ac2.i(vcc_o1p1))/(-ac2.i(vcc_o1p1))
let tcm_o1p1 = (tv*ti - 1)/(tv + ti + 2)
let dmdb = db(tdm_o1p1)
let dmph = 180/pi*cph(tdm_o1p1)
let cmdb = db(tcm_o1p1)
let cmph = 180/pi*cph(tcm_o1p1)
let dm0 = dmdb[0]
let cm0 = cmdb[0]
meas ac fu_o1p1 when dmdb=0 fall=1
meas ac phu_o1p1 find dmph at=fu_o1p1
meas ac fc_o1p1 when cmdb=0 fall=1
meas ac phc_o1p1 find cmph at=fc_o1p1
let pmdm = 180 + phu_o1p1
let pmcm = 180 + phc_o1p1
let ugf = fu_o1p1/1e6
let ugfc = fc_o1p1/1e6
echo "o1p1: loop gain at 1 kHz dm $&dm0 dB cm $&cm0 dB"
echo "o1p1: pm_dm_deg = $&pmdm"
echo "o1p1: ugf_mhz = $&ugf"
echo "o1p1: pm_cm_deg = $&pmcm"
echo "o1p1: ugf_cm_mhz = $&ugfc"
if pmdm < pmdm_min
  let pmdm_min = pmdm
end
if pmcm < pmcm_min
  let pmcm_min = pmcm
end
* o1p2: Tv = -v(a)/v(b), Ti = (iz + i(probe))/(-i(probe)), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(ap_o1p2) - ac1.v(an_o1p2))/(ac1.v(bp_o1p2) - ac1.v(bn_o1p2))
let idm = ac2.i(vdp_o1p2) - ac2.i(vdn_o1p2)
let ti = (1 + idm)/(-idm)
let tdm_o1p2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(cc_o1p2)/ac1.v(cg_o1p2)
let ti = (1 + ac2.i(vcc_o1p2))/(-ac2.i(vcc_o1p2))
let tcm_o1p2 = (tv*ti - 1)/(tv + ti + 2)
let dmdb = db(tdm_o1p2)
let dmph = 180/pi*cph(tdm_o1p2)
let cmdb = db(tcm_o1p2)
let cmph = 180/pi*cph(tcm_o1p2)
let dm0 = dmdb[0]
let cm0 = cmdb[0]
meas ac fu_o1p2 when dmdb=0 fall=1
meas ac phu_o1p2 find dmph at=fu_o1p2
meas ac fc_o1p2 when cmdb=0 fall=1
meas ac phc_o1p2 find cmph at=fc_o1p2
let pmdm = 180 + phu_o1p2
let pmcm = 180 + phc_o1p2
let ugf = fu_o1p2/1e6
let ugfc = fc_o1p2/1e6
echo "o1p2: loop gain at 1 kHz dm $&dm0 dB cm $&cm0 dB"
echo "o1p2: pm_dm_deg = $&pmdm"
echo "o1p2: ugf_mhz = $&ugf"
echo "o1p2: pm_cm_deg = $&pmcm"
echo "o1p2: ugf_cm_mhz = $&ugfc"
if pmdm < pmdm_min
  let pmdm_min = pmdm
end
if pmcm < pmcm_min
  let pmcm_min = pmcm
end
* o4p2: Tv = -v(a)/v(b), Ti = (iz + i(probe))/(-i(probe)), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(ap_o4p2) - ac1.v(an_o4p2))/(ac1.v(bp_o4p2) - ac1.v(bn_o4p2))
let idm = ac2.i(vdp_o4p2) - ac2.i(vdn_o4p2)
let ti = (1 + idm)/(-idm)
let tdm_o4p2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(cc_o4p2)/ac1.v(cg_o4p2)
let ti = (1 + ac2.i(vcc_o4p2))/(-ac2.i(vcc_o4p2))
let tcm_o4p2 = (tv*ti - 1)/(tv + ti + 2)
let dmdb = db(tdm_o4p2)
let dmph = 180/pi*cph(tdm_o4p2)
let cmdb = db(tcm_o4p2)
let cmph = 180/pi*cph(tcm_o4p2)
let dm0 = dmdb[0]
let cm0 = cmdb[0]
meas ac fu_o4p2 when dmdb=0 fall=1
meas ac phu_o4p2 find dmph at=fu_o4p2
meas ac fc_o4p2 when cmdb=0 fall=1
meas ac phc_o4p2 find cmph at=fc_o4p2
let pmdm = 180 + phu_o4p2
let pmcm = 180 + phc_o4p2
let ugf = fu_o4p2/1e6
let ugfc = fc_o4p2/1e6
echo "o4p2: loop gain at 1 kHz dm $&dm0 dB cm $&cm0 dB"
echo "o4p2: pm_dm_deg = $&pmdm"
echo "o4p2: ugf_mhz = $&ugf"
echo "o4p2: pm_cm_deg = $&pmcm"
echo "o4p2: ugf_cm_mhz = $&ugfc"
if pmdm < pmdm_min
  let pmdm_min = pmdm
end
if pmcm < pmcm_min
  let pmcm_min = pmcm
end
* o4p1: Tv = -v(a)/v(b), Ti = (iz + i(probe))/(-i(probe)), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(ap_o4p1) - ac1.v(an_o4p1))/(ac1.v(bp_o4p1) - ac1.v(bn_o4p1))
let idm = ac2.i(vdp_o4p1) - ac2.i(vdn_o4p1)
let ti = (1 + idm)/(-idm)
let tdm_o4p1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(cc_o4p1)/ac1.v(cg_o4p1)
let ti = (1 + ac2.i(vcc_o4p1))/(-ac2.i(vcc_o4p1))
let tcm_o4p1 = (tv*ti - 1)/(tv + ti + 2)
let dmdb = db(tdm_o4p1)
let dmph = 180/pi*cph(tdm_o4p1)
let cmdb = db(tcm_o4p1)
let cmph = 180/pi*cph(tcm_o4p1)
let dm0 = dmdb[0]
let cm0 = cmdb[0]
meas ac fu_o4p1 when dmdb=0 fall=1
meas ac phu_o4p1 find dmph at=fu_o4p1
meas ac fc_o4p1 when cmdb=0 fall=1
meas ac phc_o4p1 find cmph at=fc_o4p1
let pmdm = 180 + phu_o4p1
let pmcm = 180 + phc_o4p1
let ugf = fu_o4p1/1e6
let ugfc = fc_o4p1/1e6
echo "o4p1: loop gain at 1 kHz dm $&dm0 dB cm $&cm0 dB"
echo "o4p1: pm_dm_deg = $&pmdm"
echo "o4p1: ugf_mhz = $&ugf"
echo "o4p1: pm_cm_deg = $&pmcm"
echo "o4p1: ugf_cm_mhz = $&ugfc"
if pmdm < pmdm_min
  let pmdm_min = pmdm
end
if pmcm < pmcm_min
  let pmcm_min = pmcm
end
let ugf1 = fu_o1p2/1e6
let ugf4 = fu_o4p2/1e6
echo "pm_dm_deg = $&pmdm_min"
echo "pm_cm_deg = $&pmcm_min"
echo "ugf_mhz = $&ugf1"
echo "ugf_ota4_mhz = $&ugf4"
.endc
.end
