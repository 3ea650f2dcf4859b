* ota_sum: folded-cascode OTA with SC CMFB for the Litaf summer (OTA4): 200 uA, large input pair for offset
* Ports as ota: inp inn outp outn vcmo vbn vbp vcn vcp ph1 ph1b ph2 ph2b vdd vss; outp - outn = A (inp - inn).
* Same topology as ota at twice the current (tail 160 uA, ~192 uA from vdd at tt); input pair W*L = 64 um2 for offset.
* No output compensation capacitor: the 1 pF ADC load and the 0.22 feedback factor already give > 80 deg.
* Drawn as ota_sum_core and ota_sum_cmfb joined at cmc (the loop bench breaks the CMFB loop there).
* Power-up: as ota (cmc starts near vss, Cs banks refresh Cc to vcmo - vbn each half clock).
.subckt ota_sum_core inp inn outp outn cmc vbn vbp vcn vcp vdd vss
* folded cascode, NMOS lvt input; side 1 (inp) folds into outn, side 2 (inn) into outp
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ tail 160 uA at the vbn density (4/1 per 10 uA)
xmi1 f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ input pair 80 uA each, lvt for tail headroom at ss_cold; W*L = 64 um2 gives ~0.6 mV sigma (Avt 5 mV um) of the < 1 mV budget, input C ~0.3 pF
xmi2 f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ input pair 80 uA each, lvt for tail headroom at ss_cold; W*L = 64 um2 gives ~0.6 mV sigma (Avt 5 mV um) of the < 1 mV budget, input C ~0.3 pF
xmp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ top source 100 uA at the vbp density (8/1 per 10 uA)
xmp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ top source 100 uA at the vbp density (8/1 per 10 uA)
xmpc1 outn vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ PMOS cascode ~12 uA; L = 1 (not vcp's 0.5) doubles its gm/gds, and a quarter of the vcp density lowers the fold node so the top source gets ~0.32 V, not 0.25
xmpc2 outp vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ PMOS cascode ~12 uA; L = 1 (not vcp's 0.5) doubles its gm/gds, and a quarter of the vcp density lowers the fold node so the top source gets ~0.32 V, not 0.25
xmnc1 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS cascode 20 uA at the vcn density (4/0.5 per 10 uA)
xmnc2 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS cascode 20 uA at the vcn density (4/0.5 per 10 uA)
xms1 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ sink, gate = CMFB control: W set so that at cmc = vbn it sinks what the top source leaves over (top minus half the tail, ~13 uA), which puts the output CM at vcmo
xms2 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ sink, gate = CMFB control: W set so that at cmc = vbn it sinks what the top source leaves over (top minus half the tail, ~13 uA), which puts the output CM at vcmo
.ends ota_sum_core

.subckt ota_sum_cmfb outp outn cmc vcmo vbn ph1 ph1b ph2 ph2b vdd vss
* switched-capacitor CMFB: Cc holds (out - cmc) = (vcmo - vbn); two Cs banks, each charged to vcmo - vbn on one phase and
* laid in parallel with Cc on the other, so the loop is refreshed in both phases
xcc1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ Cc 105 fF per side, scaled with the doubled sink gate capacitance
xcc2 outn cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ Cc 105 fF per side, scaled with the doubled sink gate capacitance
* bank a: charged on ph1, shares with Cc on ph2
xcsa1 ap am sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xcsa2 an am sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xsn_ap_r ap ph1 vcmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to vcmo, minimum n half of the gate (small charge injection)
xsp_ap_r ap ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to vcmo, p half, twice the n width
xsn_ap_o ap ph2 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to the output, n half, minimum size: a few kohm is ample for tens of fF
xsp_ap_o ap ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to the output, p half for the high end of the swing
xsn_an_r an ph1 vcmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to vcmo, minimum n half of the gate (small charge injection)
xsp_an_r an ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to vcmo, p half, twice the n width
xsn_an_o an ph2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to the output, n half, minimum size: a few kohm is ample for tens of fF
xsp_an_o an ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to the output, p half for the high end of the swing
xsn_am_r am ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom plate to vbn (~0.7 V): an NMOS alone conducts well
xsn_am_o am ph2 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom plate to the control node (~0.7 V): NMOS alone
* bank b: charged on ph2, shares with Cc on ph1
xcsb1 bp bm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xcsb2 bn bm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xsn_bp_r bp ph2 vcmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to vcmo, minimum n half of the gate (small charge injection)
xsp_bp_r bp ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to vcmo, p half, twice the n width
xsn_bp_o bp ph1 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to the output, n half, minimum size: a few kohm is ample for tens of fF
xsp_bp_o bp ph1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to the output, p half for the high end of the swing
xsn_bn_r bn ph2 vcmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to vcmo, minimum n half of the gate (small charge injection)
xsp_bn_r bn ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to vcmo, p half, twice the n width
xsn_bn_o bn ph1 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to the output, n half, minimum size: a few kohm is ample for tens of fF
xsp_bn_o bn ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch to the output, p half for the high end of the swing
xsn_bm_r bm ph2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom plate to vbn (~0.7 V): an NMOS alone conducts well
xsn_bm_o bm ph1 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom plate to the control node (~0.7 V): NMOS alone
.ends ota_sum_cmfb

.subckt ota_sum inp inn outp outn vcmo vbn vbp vcn vcp ph1 ph1b ph2 ph2b vdd vss
xcore inp inn outp outn cmc vbn vbp vcn vcp vdd vss ota_sum_core
xcmfb outp outn cmc vcmo vbn ph1 ph1b ph2 ph2b vdd vss ota_sum_cmfb
.ends ota_sum
