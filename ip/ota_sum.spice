* Folded-cascode OTA for the summer (twice the current of ota, large input pair for offset)
* The sink gates (cmc) come from the CMFB cell and float on capacitors. At power-up cmc starts
* near vss with the sinks off, the outputs rise and pull cmc up through Cc, and the CMFB then
* refreshes Cc to vcmo - vcmr every half clock.

.subckt ota_sum inp inn outp outn cmc vbn vbp vcn vcp vdd vss
* folded cascode, NMOS lvt input; side 1 (inp) folds into outn, side 2 (inn) into outp
xmt_1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 160 uA, 16 units of the reference device, as is the bias replica's tail: whole units keep the tracking free of width effects
xmt_2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_10 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_11 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_12 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_13 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_14 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_15 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmt_16 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xmi1 f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ input pair 80 uA each, lvt for tail headroom at ss_cold; W*L = 64 um2, input C about 0.3 pF. The drawn cell measures 1.2 to 1.35 mV input offset sigma at tt (two draws of 12 copies), over its 1 mV budget
xmi2 f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ input pair 80 uA each, lvt for tail headroom at ss_cold; W*L = 64 um2, input C about 0.3 pF. The drawn cell measures 1.2 to 1.35 mV input offset sigma at tt (two draws of 12 copies), over its 1 mV budget
xmp1_1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ top source 95 uA, 8 units of the bias replica's top source; L = 2 for output resistance at the fold node, W/L = 19 for a saturation voltage near 0.16 V (0.21 V at ff, 125 C), so it keeps out of triode with the cascode at the top of the swing
xmp1_2 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_3 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_4 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_5 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_6 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_7 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp1_8 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_1 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_3 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_4 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_5 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_6 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_7 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmp2_8 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as above
xmpc1 outn vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1.25 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ PMOS cascode 15 uA (top source less the input device), deep in weak inversion; L = 1.25 for gain, where L = 1.5 costs OTA4 another 2 deg of phase margin to gate capacitance at the fold node
xmpc2 outp vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1.25 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ PMOS cascode 15 uA (top source less the input device), deep in weak inversion; L = 1.25 for gain, where L = 1.5 costs OTA4 another 2 deg of phase margin to gate capacitance at the fold node
xmnc1_1 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS cascode 15 uA, 8 units of the bias replica's cascode
xmnc1_2 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_3 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_4 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_5 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_6 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_7 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc1_8 outn vcn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_1 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_2 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_3 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_4 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_5 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_6 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_7 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xmnc2_8 outp vcn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_1 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink 15 uA, 8 units of the bias replica's sink: whole units keep the narrow-width Vt shift common to both, so vcmr tracks
xms1_2 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_3 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_4 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_5 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_6 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_7 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms1_8 s1 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_1 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_2 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_3 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_4 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_5 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_6 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_7 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xms2_8 s2 cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
.ends ota_sum
