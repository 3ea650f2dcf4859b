* Folded-cascode OTA for the three accumulators (NMOS lvt input, sinks driven by the CMFB)
* The sink gates (cmc) come from the CMFB cell and float on capacitors. At power-up cmc starts
* near vss with the sinks off, the outputs rise and pull cmc up through Cc, and the CMFB then
* refreshes Cc to vcmo - vcmr every half clock.

.subckt ota inp inn outp outn cmc vbn vbp vcn vcp vdd vss
* folded cascode, NMOS lvt input; side 1 (inp) folds into outn, side 2 (inn) into outp
xmt_1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 80 uA, 8 units of the reference device, as is the bias replica's tail: whole units keep the tracking free of width effects
xmt_2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmi1 f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ input pair 40 uA each; lvt so the tail keeps > 0.2 V at ss_cold (vcmi = 0.9 V); W = 32 for gm/Id near 17, L = 1 for output resistance at the fold node
xmi2 f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ input pair 40 uA each; lvt so the tail keeps > 0.2 V at ss_cold (vcmi = 0.9 V); W = 32 for gm/Id near 17, L = 1 for output resistance at the fold node
xmp1_1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ top source 47.5 uA, 4 units of the bias replica's top source; L = 2 for output resistance at the fold node, W/L = 19 for a saturation voltage near 0.16 V (0.21 V at ff, 125 C), so it keeps out of triode with the cascode at the top of the swing
xmp1_2 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_3 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_4 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_1 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_3 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_4 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmpc1 outn vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1.25 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ PMOS cascode 7.5 uA (top source less the input device), deep in weak inversion; L = 1.25 for gain, where L = 1.5 costs OTA1 another 3 deg of phase margin to gate capacitance at the fold node
xmpc2 outp vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1.25 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ PMOS cascode 7.5 uA (top source less the input device), deep in weak inversion; L = 1.25 for gain, where L = 1.5 costs OTA1 another 3 deg of phase margin to gate capacitance at the fold node
xmnc1_1 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS cascode 7.5 uA, 4 units of the bias replica's cascode
xmnc1_2 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_3 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_4 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_1 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_2 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_3 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_4 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_1 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink 7.5 uA, 4 units of the bias replica's sink: whole units keep the narrow-width Vt shift common to both, so vcmr tracks
xms1_2 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_3 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_4 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_1 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_2 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_3 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_4 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xcl1 outp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.27 pF load per output: holds the OTA1 loop (feedback factor 0.9) near 28 MHz for 65 deg at ff_hot, against the fold-node capacitance of the longer PMOS side and about 90 fF of its drawn wiring
xcl2 outn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.27 pF load per output: holds the OTA1 loop (feedback factor 0.9) near 28 MHz for 65 deg at ff_hot, against the fold-node capacitance of the longer PMOS side and about 90 fF of its drawn wiring
.ends ota
