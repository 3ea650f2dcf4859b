* array case array_missing_group.spice
.subckt caparray
X1 g1p f1p sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=17
X2 rap lap sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=5
X3 g2p sp sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=11
X4 rb1p lb1p sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=3
X5 rb2p lb2p sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=4
X6 rsp lsp sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=9
X7 g4p wp sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=4
X8 r4ap l4ap sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X9 r4bp l4bp sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X10 r4cp l4cp sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X11 r4dp l4dp sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X12 r4rp l4rp sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=4
X13 g1n f1n sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=17
X14 ran lan sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=5
X15 g2n sn sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=11
X16 rb1n lb1n sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=3
X17 rb2n lb2n sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=4
X18 rsn lsn sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=9
X19 g4n wn sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=4
X20 r4an l4an sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X21 r4bn l4bn sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X22 r4cn l4cn sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X23 r4dn l4dn sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=2
X24 r4rn l4rn sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5 m=4
.ends caparray
