* Litaf bias generator and reference ladder
.subckt bias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd vss

* nmos reference
xrn iref vbn vss sky130_fd_pr__res_high_po_0p35 l=27.5 $ 28 k, sets the nmos cascode drain near 0.25 V
xmn1c vbn iref nd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vcn reference cascode
xmn1 nd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn reference device
xrcn iref vcn vss sky130_fd_pr__res_high_po_0p35 l=10 $ carries no dc, isolates the reference from the vcn line

* pmos reference, fed by an nmos copy
xmn2 nd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA copy of the reference
xmn2c vcp vcn nd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the reference cascode
xrp vbp vcp vss sky130_fd_pr__res_high_po_0p35 l=28 $ about 29 k: the OTA top sources get about 0.33 V and their PMOS cascodes 0.32 V at the top of the swing at tt; l = 24 or 31 gave less gain at ff, 125 C, 1.62 V
xmp1c vbp vcp pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vcp reference cascode
xmp1 pd1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ vbp reference device, at the density of an OTA top source unit

* CMFB reference: a quarter-scale half of ota whose sink is diode-connected, so vcmr is the
* sink gate voltage that balances the top source against half the tail at this corner
xmrt rt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail unit, 10 uA: an eighth of the ota tail, so a quarter of one input device's current
xmri rf vcmi rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ quarter of an input device, gate at the virtual ground level
xmrp rf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ one top source unit, 11.9 uA: a quarter of one side of ota
xmrpc vcmr vcp rf vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1.25 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ quarter of one PMOS cascode
xmrnc vcmr vcn rs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one cascode unit, a quarter of one side
xmrs rs vcmr vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ quarter of one side's sinks, takes the 1.9 uA left over. Not a whole unit: with 1 um the filter's outputs sit 0 (ss_cold) to +18 mV (ff_hot) above vcmo, near the 20 mV band of the start-up bench, and 12 % less width centres them

* gate line decoupling
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against OTA kickback
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, to vdd because vbp follows it
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xccr vcmr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, takes the CMFB bottom-plate kicks

* ladder, 360 units of 500 ohm
* The trim taps sit 22 units either side of vcmo, not the 21 of the plan: the drawn array
* carries about 5 % of wiring across CF4, which shrinks every trim step by as much.
xrl1 vss nl1 vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ 158 units in four equal pieces
xrl2 nl1 nl2 vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ same as xrl1
xrl3 nl2 nl3 vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ same as xrl1
xrl4 nl3 vtrl vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ same as xrl1
xrl5 vtrl vcmo vss sky130_fd_pr__res_high_po_0p69 l=22.24 $ 22 units
xrl6 vcmo vcmi vss sky130_fd_pr__res_high_po_0p69 l=20.12 $ 20 units
xrl7a vcmi vtrh vss sky130_fd_pr__res_high_po_0p69 l=3.16 $ 2 units as two 2 k pieces in parallel, so the heads are under half of it
xrl7b vcmi vtrh vss sky130_fd_pr__res_high_po_0p69 l=3.16 $ same as xrl7a
xrl8 vtrh nh3 vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ 158 units in four equal pieces
xrl9 nh3 nh2 vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ same as xrl8
xrl10 nh2 nh1 vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ same as xrl8
xrl11 nh1 vdd vss sky130_fd_pr__res_high_po_0p69 l=40.79 $ same as xrl8

* tap decoupling
xcmo1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pF with xcmo2, near the 4 pF switched load
xcmo2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcmo1
xcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pF with xcmi2
xcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcmi1
xctrh1 vtrh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pF with xctrh2, trim array draw
xctrh2 vtrh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xctrh1
xctrl1 vtrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pF with xctrl2
xctrl2 vtrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xctrl1
* wire load estimates, until drawn
cw_iref iref vss 2f $ wire load estimate
cw_vbn vbn vss 2f $ wire load estimate
cw_nd1 nd1 vss 1f $ wire load estimate
cw_vcn vcn vss 2f $ wire load estimate
cw_nd2 nd2 vss 1f $ wire load estimate
cw_vcp vcp vss 2f $ wire load estimate
cw_vbp vbp vss 2f $ wire load estimate
cw_pd1 pd1 vss 1f $ wire load estimate
cw_rt rt vss 1f $ wire load estimate
cw_rf rf vss 1f $ wire load estimate
cw_rs rs vss 1f $ wire load estimate
cw_vcmr vcmr vss 2f $ wire load estimate
cw_nl1 nl1 vss 1f $ wire load estimate
cw_nl2 nl2 vss 1f $ wire load estimate
cw_nl3 nl3 vss 1f $ wire load estimate
cw_vtrl vtrl vss 2f $ wire load estimate
cw_vcmo vcmo vss 2f $ wire load estimate
cw_vcmi vcmi vss 2f $ wire load estimate
cw_vtrh vtrh vss 2f $ wire load estimate
cw_nh3 nh3 vss 1f $ wire load estimate
cw_nh2 nh2 vss 1f $ wire load estimate
cw_nh1 nh1 vss 1f $ wire load estimate
.ends bias
