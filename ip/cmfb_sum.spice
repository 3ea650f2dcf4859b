* Switched-capacitor common-mode feedback for the summer OTA

.subckt cmfb_sum outp outn cmc vcmo vcmr ph1 ph1b ph2 ph2b vdd vss
* Cc holds out_cm - cmc at vcmo - vcmr. Each Cs bank is charged to that difference on one
* phase and laid across Cc on the other, so the loop is refreshed in both phases. vcmr is the
* sink gate voltage of the replica in bias, so the output common mode lands on vcmo at every corner.
xcc1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ Cc 105 fF, scaled with the doubled sink gate capacitance
xcc2 outn cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ Cc 105 fF, scaled with the doubled sink gate capacitance

* bank a: charged on ph1, across Cc on ph2
xcsa1 ap am sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xcsa2 an am sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xsn_ap_r ap ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ n lvt at 2.9 times the p width, so the two halves switch equal and opposite gate charge
xsp_ap_r ap ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p lvt, least size
xsn_ap_o ap ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
xsp_ap_o ap ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xsn_an_r an ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
xsp_an_r an ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xsn_an_o an ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
xsp_an_o an ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xsn_am_r am ph1 vcmr vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ near 0.7 V the p half switches 1.5 times the n charge per width, hence 0.65 um
xsp_am_r am ph1b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, balances the n half
xsn_am_o am ph2 cmc vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ near 0.7 V the p half switches 1.5 times the n charge per width, hence 0.65 um
xsp_am_o am ph2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, balances the n half

* bank b: charged on ph2, across Cc on ph1
xcsb1 bp bm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xcsb2 bn bm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cs 53 fF, half of Cc
xsn_bp_r bp ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ n lvt at 2.9 times the p width, so the two halves switch equal and opposite gate charge
xsp_bp_r bp ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p lvt, least size
xsn_bp_o bp ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
xsp_bp_o bp ph1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xsn_bn_r bn ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
xsp_bn_r bn ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xsn_bn_o bn ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
xsp_bn_o bn ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xsn_bm_r bm ph2 vcmr vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bank a
xsp_bm_r bm ph2b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, balances the n half
xsn_bm_o bm ph1 cmc vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bank a
xsp_bm_o bm ph1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, balances the n half
.ends cmfb_sum
