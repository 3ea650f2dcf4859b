magic
tech sky130A
magscale 1 2
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_9_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_10_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_11_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_12_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_13_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_14_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_15_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1p_16_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcap_0_0
timestamp 0
transform 1 0 20000 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcap_1_0
timestamp 0
transform 1 0 20000 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcap_2_0
timestamp 0
transform 1 0 20000 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcap_3_0
timestamp 0
transform 1 0 20000 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcap_4_0
timestamp 0
transform 1 0 20000 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_9_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2p_10_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb1p_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb1p_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb1p_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_9_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_10_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_11_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_12_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_13_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_14_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3p_15_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2p_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2p_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2p_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2p_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsp_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4p_0_0
timestamp 0
transform 1 0 0 0 1 20000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4p_1_0
timestamp 0
transform 1 0 0 0 1 20000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4p_2_0
timestamp 0
transform 1 0 0 0 1 20000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4p_3_0
timestamp 0
transform 1 0 0 0 1 20000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4ap_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4ap_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4bp_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4bp_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4cp_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4cp_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4dp_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4dp_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rp_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rp_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rp_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rp_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_9_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_10_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_11_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_12_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_13_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_14_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_15_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf1n_16_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcan_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcan_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcan_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcan_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcan_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_9_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf2n_10_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb1n_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb1n_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb1n_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_9_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_10_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_11_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_12_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_13_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_14_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf3n_15_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2n_0_0
timestamp 0
transform 1 0 0 0 1 -10000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2n_1_0
timestamp 0
transform 1 0 0 0 1 -10000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2n_2_0
timestamp 0
transform 1 0 0 0 1 -10000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcb2n_3_0
timestamp 0
transform 1 0 0 0 1 -10000
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_4_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_5_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_6_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_7_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcsn_8_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4n_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4n_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4n_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4n_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4an_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4an_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4bn_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4bn_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4cn_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4cn_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4dn_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xc4dn_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rn_0_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rn_1_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rn_2_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xcf4rn_3_0
timestamp 0
transform 1 0 0 0 1 0
box -686 -540 686 540
use sky130_fd_pr__cap_mim_m3_1_CASE  xdummy_0_0
timestamp 0
transform 1 0 400000 0 1 400000
box -686 -540 686 540
<< end >>
