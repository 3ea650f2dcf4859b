* Switched-capacitor common-mode feedback for the summer OTA

.subckt cmfb_sum outp outn cmc vcmo vbn ph1 ph1b ph2 ph2b vdd vss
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
* wire load estimates, until drawn
cw_outp outp vss 2f $ wire load estimate
cw_cmc cmc vss 2f $ wire load estimate
cw_outn outn vss 2f $ wire load estimate
cw_ap ap vss 1f $ wire load estimate
cw_am am vss 1f $ wire load estimate
cw_an an vss 1f $ wire load estimate
cw_vcmo vcmo vss 2f $ wire load estimate
cw_vbn vbn vss 2f $ wire load estimate
cw_bp bp vss 1f $ wire load estimate
cw_bm bm vss 1f $ wire load estimate
cw_bn bn vss 1f $ wire load estimate
.ends cmfb_sum
