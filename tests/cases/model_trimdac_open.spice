* model case model_trimdac_open.spice: the n side has no series unit
.subckt trimdac rp rn vss
X1 rp cp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 cp lp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=63
X5 cn ln0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=63
.ends trimdac
