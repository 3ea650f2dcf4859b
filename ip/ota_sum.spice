* Folded-cascode OTA for the summer (twice the current of ota, large input pair for offset)
* The sink gates (cmc) come from the CMFB cell and float on capacitors. At power-up cmc starts
* near vss with the sinks off, the outputs rise and pull cmc up through Cc, and the CMFB then
* refreshes Cc to vcmo - vbn every half clock.

.subckt ota_sum inp inn outp outn cmc vbn vbp vcn vcp vdd vss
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
xms1 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ sink, centred in the whole filter at tt so the output CM lands on vcmo with the real bias and CMFB charge injection (about 0.8 of the vbn density for 20 uA)
xms2 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ sink, centred in the whole filter at tt so the output CM lands on vcmo with the real bias and CMFB charge injection (about 0.8 of the vbn density for 20 uA)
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
.ends ota_sum
