* auto-zeroed comparator preamplifier
.subckt preamp inp inn outp outn ph1e ph1eb ph2 ph2b cal calb vbn vcmo vdd vss

* input switches, cal then ph1e
xscn inp cal sinp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, LVT so a mid-rail signal passes at ss_cold, isolates w while cal is low
xscp inp calb sinp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest LVT length, pairs with xscn
xsdn inn cal sinn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xscn
xsdp inn calb sinn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xscp
xspn sinp ph1e gp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge dumped on the gate at ph1e fall
xspp sinp ph1eb gp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as xspn so their feedthrough cancels
xsnn sinn ph1e gn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xspn
xsnp sinn ph1eb gn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xspp

* auto-zero switches
xzpn gp ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles the gate in well under ph2
xzpp gp ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest LVT length, keeps the switch on at ss_cold where vcmo is 0.81 V
xznn gn ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xzpn
xznp gn ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xzpp

* tail bias, cut off while cal is low
xbn vbn cal tb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT and wider so the tail gate settles early in the first ph2 at ss_cold
xbp vbn calb tb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs with xbn
xbo tb calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the tail gate at vss when idle
xtail tail tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the vbn reference for 20 uA

* input pair and loads
xm1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion for gm, LVT for tail headroom at ss_cold, gate about 20 fF
xm2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xm1
xl1 on cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance, LVT keeps the output near 1.1 V
xl2 op cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xl1
xrp op cm vss sky130_fd_pr__res_high_po_0p35 l=400 $ about 400 kohm, senses the output common mode and carries no current at balance
xrn on cm vss sky130_fd_pr__res_high_po_0p35 l=400 $ matches xrp

* output offset storage
xcp op outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, large against the latch input and the reset switch charge
xcn on outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcp
xrpn outp ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its charge error is divided by the preamp gain
xrpp outp ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pairs with xrpn
xrnn outn ph2 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xrpn
xrnp outn ph2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xrpp

cop op vss 10f $ wire load estimate
con on vss 10f $ wire load estimate
.ends preamp
