* Folded-cascode OTA for the three accumulators (NMOS lvt input, sinks driven by the CMFB)
* The sink gates (cmc) come from the CMFB cell and float on capacitors. At power-up cmc starts
* near vss with the sinks off, the outputs rise and pull cmc up through Cc, and the CMFB then
* refreshes Cc to vcmo - vbn every half clock.

.subckt ota inp inn outp outn cmc vbn vbp vcn vcp vdd vss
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
xms1 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ sink, centred in the whole filter at tt so the output CM lands on vcmo with the real bias and CMFB charge injection (about 0.8 of the vbn density for 10 uA)
xms2 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ sink, centred in the whole filter at tt so the output CM lands on vcmo with the real bias and CMFB charge injection (about 0.8 of the vbn density for 10 uA)
xcl1 outp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 350 fF load per output: brings the OTA1 loop (feedback factor 0.9) to ~75 MHz so its phase margin clears 60 deg
xcl2 outn vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 350 fF load per output: brings the OTA1 loop (feedback factor 0.9) to ~75 MHz so its phase margin clears 60 deg
* wire load estimates, until drawn
cw_tail tail vss 1f $ wire load estimate
cw_vbn vbn vss 2f $ wire load estimate
cw_f1 f1 vss 1f $ wire load estimate
cw_inp inp vss 2f $ wire load estimate
cw_f2 f2 vss 1f $ wire load estimate
cw_inn inn vss 2f $ wire load estimate
cw_vbp vbp vss 2f $ wire load estimate
cw_outn outn vss 2f $ wire load estimate
cw_vcp vcp vss 2f $ wire load estimate
cw_outp outp vss 2f $ wire load estimate
cw_vcn vcn vss 2f $ wire load estimate
cw_s1 s1 vss 1f $ wire load estimate
cw_s2 s2 vss 1f $ wire load estimate
cw_cmc cmc vss 2f $ wire load estimate
.ends ota
