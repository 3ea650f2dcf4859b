* model case model_array_summer.spice: model_array.spice with the summer input plates facing Ca's top plate
.subckt caparray g1p f1p vss
X1 g1p f1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=17
X2 rap lap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=5
X3 g2p sp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=11
X4 rb1p lb1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
X5 g3p f2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16
X6 rb2p lb2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
X7 rsp lsp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=9
X8 g4p wp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
X9 r4ap l4ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X10 r4bp l4bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X11 r4cp l4cp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X12 r4dp l4dp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X13 r4rp l4rp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
X14 g1n f1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=17
X15 ran lan sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=5
X16 g2n sn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=11
X17 rb1n lb1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
X18 g3n f2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16
X19 rb2n lb2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
X20 rsn lsn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=9
X21 g4n wn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
X22 r4an l4an sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X23 r4bn l4bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X24 r4cn l4cn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X25 r4dn l4dn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X26 r4rn l4rn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
C1 g1p vss 10f
C2 g1n vss 30f
C3 g1p f1p 5f
C4 g1p f2p 2f
C5 rap vss 6f
C6 rap g1p 1f
C7 ran vss 8f
C8 rap lap 4f
C9 rsp vss 4f
C10 rb2n vss 2f
C11 r4rp vss 10f
C12 r4an vss 6f
C13 g4n vss 40f
C14 r4an g4n 3f
C15 rap l4rp 1.2f
C16 ran l4rn 1.6f
C17 ran l4an 0.5f
C18 rap l4rn 0.7f
.ends caparray

* another cell on the same nets, which the reader must leave out
.subckt decoy g1p f1p vss
C1 g1p vss 100f
X1 g1p f1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends decoy
