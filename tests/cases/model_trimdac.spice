* model case model_trimdac.spice
.subckt trimdac rp rn vss
X1 rp cp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 cp lp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=63
X3 cp lph sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C1 cp vss 10f
X4 rn cn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X5 cn ln0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=31
X6 cn lnh sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends trimdac

* another cell on the same nets, which the reader must leave out
.subckt decoy rp cp
X1 rp cp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
.ends decoy
