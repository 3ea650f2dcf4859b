magic
tech sky130A
use sky130_fd_pr__cap_mim_m3_1_CASE  xcap_0_0
timestamp 0
transform 1 0 0 0 1 0
