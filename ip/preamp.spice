* auto-zeroed comparator preamplifier
.subckt preamp inp inn outp outn ph1 ph2 ph2b cal calb vbn vcmo vdd vss

* input switches, cal then ph1
* The gates track the input through the whole of ph1, and the latch decides at the fall of ph1e
* while they still do, so the charge this switch leaves on opening never reaches a decision.
xscn inp cal sinp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, LVT so a mid-rail level passes at ss_cold
xscp inp calb sinp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum LVT size
xsdn inn cal sinn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xscn
xsdp inn calb sinn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xscp
xspn sinp ph1 gp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, opens after the decision so its charge does not count
xsnn sinn ph1 gn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xspn

* auto-zero switches
xzpn gp ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles a 20 fF gate well inside ph2
xzpp gp ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum LVT size
xznn gn ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xzpn
xznp gn ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xzpp

* tail, off while cal is low
xbn vbn cal tb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT and 1 um so the tail gate settles early in the first ph2 at ss_cold
xbp vbn calb tb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs with xbn
xbo tb calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the idle tail gate at vss
xtail tail tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the vbn reference, 20 uA

* input pair and loads
xm1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion for gm, LVT for tail headroom at ss_cold, about 20 fF of gate
xm2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xm1
xk1 op gp op vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ held off, its two overlaps (1.9 fF) stay under the 2.4 fF Cgd of xm1 so the Miller term keeps its sign
xk2 on gn on vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xk1
xl1 on cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um for output resistance, so the gain stays above 25 at ff_hot; LVT keeps the output near 1 V
xl2 op cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xl1
xrp op cm vss sky130_fd_pr__res_high_po_0p35 l=400 $ about 400 kohm, sets the output common mode and carries no current at balance
xrn on cm vss sky130_fd_pr__res_high_po_0p35 l=400 $ matches xrp

* output offset storage
xcp op outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, large against the latch input and the reset charge
xcn on outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcp
xrpn outp ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its charge error is divided by the preamp gain
xrpp outp ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum LVT size
xrnn outn ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xrpn
xrnp outn ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xrpp

cop op vss 10f $ wire load estimate
con on vss 10f $ wire load estimate
* wire load estimates, until drawn
cw_inp inp vss 2f $ wire load estimate
cw_sinp sinp vss 1f $ wire load estimate
cw_inn inn vss 2f $ wire load estimate
cw_sinn sinn vss 1f $ wire load estimate
cw_gp gp vss 1f $ wire load estimate
cw_gn gn vss 1f $ wire load estimate
cw_vcmo vcmo vss 2f $ wire load estimate
cw_vbn vbn vss 2f $ wire load estimate
cw_tb tb vss 1f $ wire load estimate
cw_tail tail vss 1f $ wire load estimate
cw_cm cm vss 1f $ wire load estimate
cw_outp outp vss 2f $ wire load estimate
cw_outn outn vss 2f $ wire load estimate
.ends preamp
