* capacitor without a value
.subckt caparray
X1 g1p f1p sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C1 g1p
.ends caparray
