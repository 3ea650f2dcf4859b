* ota: fully differential folded-cascode OTA (NMOS lvt input) with switched-capacitor CMFB, for Litaf OTA1 to OTA3
* Ports: inp inn outp outn vcmo vbn vbp vcn vcp ph1 ph1b ph2 ph2b vdd vss; outp - outn = A (inp - inn).
* Currents at tt (1.8 V): tail 80 uA (40 uA per input), top sources 2 x ~49 uA, cascode branches ~7 uA; ~96 uA from vdd.
* The cell is drawn as two halves, ota_core (amplifier) and ota_cmfb (CMFB capacitors and switches), joined at node cmc in
* the subcircuit ota at the end; the loop bench instantiates the halves to break the CMFB loop at cmc.
* Deliberate departures from the bias densities of the project facts: the PMOS cascode runs at a quarter of the vcp density and
* L = 1 (see xmpc1), and the sinks are narrower than the vbn density (see xms1), both explained on their lines.
* Power-up: cmc floats on capacitors only. With every capacitor empty, cmc starts near vss (the sinks are off); the
* outputs then rise, pulling cmc up through Cc, and every half clock a Cs bank charged to vcmo - vbn is laid across
* out - cmc, so the voltage on Cc converges to vcmo - vbn and cmc settles at the value that balances the branch currents.
.subckt ota_core inp inn outp outn cmc vbn vbp vcn vcp vdd vss
* folded cascode, NMOS lvt input; side 1 (inp) folds into outn, side 2 (inn) into outp
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail 80 uA at the vbn density (4/1 per 10 uA)
xmi1 f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ input pair 40 uA each; lvt so the tail keeps > 0.2 V at ss_cold (vcmi = 0.9 V); W = 32 for gm/Id near 17, L = 1 for output resistance at the fold node
xmi2 f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ input pair 40 uA each; lvt so the tail keeps > 0.2 V at ss_cold (vcmi = 0.9 V); W = 32 for gm/Id near 17, L = 1 for output resistance at the fold node
xmp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ top source 50 uA at the vbp density (8/1 per 10 uA)
xmp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ top source 50 uA at the vbp density (8/1 per 10 uA)
xmpc1 outn vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS cascode ~6 uA; L = 1 (not vcp's 0.5) doubles its gm/gds, and a quarter of the vcp density lowers the fold node so the top source gets ~0.32 V, not 0.25: gain 50 -> 63 dB
xmpc2 outp vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS cascode ~6 uA; L = 1 (not vcp's 0.5) doubles its gm/gds, and a quarter of the vcp density lowers the fold node so the top source gets ~0.32 V, not 0.25: gain 50 -> 63 dB
xmnc1 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS cascode 10 uA at the vcn density (4/0.5 per 10 uA)
xmnc2 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS cascode 10 uA at the vcn density (4/0.5 per 10 uA)
xms1 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sink, gate = CMFB control: W set so that at cmc = vbn it sinks what the top source leaves over (top minus half the tail, ~6 uA), which puts the output CM at vcmo
xms2 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sink, gate = CMFB control: W set so that at cmc = vbn it sinks what the top source leaves over (top minus half the tail, ~6 uA), which puts the output CM at vcmo
xcl1 outp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 350 fF load per output: brings the OTA1 loop (feedback factor 0.9) to ~75 MHz so its phase margin clears 60 deg
xcl2 outn vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 350 fF load per output: brings the OTA1 loop (feedback factor 0.9) to ~75 MHz so its phase margin clears 60 deg
.ends ota_core

.subckt ota_cmfb outp outn cmc vcmo vbn ph1 ph1b ph2 ph2b vdd vss
* switched-capacitor CMFB: Cc holds (out - cmc) = (vcmo - vbn); two Cs banks, each charged to vcmo - vbn on one phase and
* laid in parallel with Cc on the other, so the loop is refreshed in both phases
xcc1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cc 53 fF per side, well above the sink gate capacitance so most of the output CM reaches cmc
xcc2 outn cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cc 53 fF per side, well above the sink gate capacitance so most of the output CM reaches cmc
* bank a: charged on ph1, shares with Cc on ph2
xcsa1 ap am sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ Cs 27 fF, half of Cc: refreshes about a third of the CM error per half cycle
xcsa2 an am sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ Cs 27 fF, half of Cc: refreshes about a third of the CM error per half cycle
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
xcsb1 bp bm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ Cs 27 fF, half of Cc: refreshes about a third of the CM error per half cycle
xcsb2 bn bm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ Cs 27 fF, half of Cc: refreshes about a third of the CM error per half cycle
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
.ends ota_cmfb

.subckt ota inp inn outp outn vcmo vbn vbp vcn vcp ph1 ph1b ph2 ph2b vdd vss
xcore inp inn outp outn cmc vbn vbp vcn vcp vdd vss ota_core
xcmfb outp outn cmc vcmo vbn ph1 ph1b ph2 ph2b vdd vss ota_cmfb
.ends ota
