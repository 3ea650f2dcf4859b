* Litaf 6-bit capacitor trim DAC
.subckt trimdac t0 t1 t2 t3 t4 t5 sump sumn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcmo vcmi vtrh vtrl vdd vss

* bit inverters
xinv0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinv0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
xinv1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinv1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
xinv2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinv2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
xinv3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinv3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
xinv4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinv4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
xinv5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinv5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input

* p side bit switches
xshp0n sp0 t0 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshp0p sp0 tb0 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xslp0n sp0 tb0 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xslp0p sp0 t0 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2p0n lp0 ph2 sp0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2p0p lp0 ph2b sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1p0n lp0 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1p0p lp0 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshp1n sp1 t1 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshp1p sp1 tb1 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xslp1n sp1 tb1 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xslp1p sp1 t1 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2p1n lp1 ph2 sp1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2p1p lp1 ph2b sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1p1n lp1 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1p1p lp1 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshp2n sp2 t2 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshp2p sp2 tb2 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xslp2n sp2 tb2 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xslp2p sp2 t2 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2p2n lp2 ph2 sp2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2p2p lp2 ph2b sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1p2n lp2 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1p2p lp2 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshp3n sp3 t3 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshp3p sp3 tb3 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xslp3n sp3 tb3 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xslp3p sp3 t3 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2p3n lp3 ph2 sp3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2p3p lp3 ph2b sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1p3n lp3 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1p3p lp3 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshp4n sp4 t4 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshp4p sp4 tb4 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xslp4n sp4 tb4 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xslp4p sp4 t4 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2p4n lp4 ph2 sp4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2p4p lp4 ph2b sp4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1p4n lp4 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1p4p lp4 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshp5n sp5 t5 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshp5p sp5 tb5 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xslp5n sp5 tb5 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xslp5p sp5 t5 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2p5n lp5 ph2 sp5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2p5p lp5 ph2b sp5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1p5n lp5 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1p5p lp5 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance

* p side common plate
xrstpn cp ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for low charge injection, settles in a few ns
xrstpp cp ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos for a flat on-resistance
xcsp cp rp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ series unit, keeps the summing-node load under 53 fF
* The series unit's far plate is switched like every summer input. Left on the summing
* node through ph1, the reset would pull the ph2 charge back out while the output is held.
xsp1n rp ph2e sump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the summing node on ph2e, minimum: 53 fF settles in a few ns
xsp1p rp ph2eb sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
xsp2n rp ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to vcmi on ph1e, as the reset
xsp2p rp ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
cw_rp rp vss 2f $ wire load estimate

* p side array
xcp0_0 lp0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp1_0 lp1 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp1_1 lp1 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_0 lp2 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_1 lp2 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_2 lp2 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_3 lp2 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_0 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_1 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_2 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_3 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_4 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_5 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_6 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_7 lp3 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_0 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_1 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_2 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_3 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_4 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_5 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_6 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_7 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_8 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_9 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_10 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_11 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_12 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_13 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_14 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_15 lp4 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_0 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_1 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_2 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_3 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_4 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_5 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_6 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_7 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_8 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_9 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_10 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_11 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_12 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_13 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_14 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_15 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_16 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_17 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_18 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_19 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_20 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_21 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_22 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_23 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_24 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_25 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_26 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_27 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_28 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_29 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_30 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_31 lp5 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit

* n side bit switches
* the n side takes vtrl for a one, so its select gates are swapped
xshn0n sn0 tb0 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshn0p sn0 t0 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsln0n sn0 t0 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xsln0p sn0 tb0 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2n0n ln0 ph2 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2n0p ln0 ph2b sn0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1n0n ln0 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1n0p ln0 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshn1n sn1 tb1 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshn1p sn1 t1 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsln1n sn1 t1 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xsln1p sn1 tb1 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2n1n ln1 ph2 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2n1p ln1 ph2b sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1n1n ln1 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1n1p ln1 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshn2n sn2 tb2 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshn2p sn2 t2 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsln2n sn2 t2 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xsln2p sn2 tb2 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2n2n ln2 ph2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2n2p ln2 ph2b sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1n2n ln2 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1n2p ln2 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshn3n sn3 tb3 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshn3p sn3 t3 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsln3n sn3 t3 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xsln3p sn3 tb3 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2n3n ln3 ph2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2n3p ln3 ph2b sn3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1n3n ln3 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1n3p ln3 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshn4n sn4 tb4 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshn4p sn4 t4 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsln4n sn4 t4 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xsln4p sn4 tb4 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2n4n ln4 ph2 sn4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2n4p ln4 ph2b sn4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1n4n ln4 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1n4p ln4 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xshn5n sn5 tb5 vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xshn5p sn5 t5 vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsln5n sn5 t5 vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, settles once
xsln5p sn5 tb5 vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2n5n ln5 ph2 sn5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit through two gates
xs2n5p ln5 ph2b sn5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1n5n ln5 ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns time constant on the 32-unit bit
xs1n5p ln5 ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance

* n side common plate
xrstnn cn ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for low charge injection, settles in a few ns
xrstnp cn ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos for a flat on-resistance
xcsn cn rn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ series unit, keeps the summing-node load under 53 fF
xsn1n rn ph2e sumn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the summing node on ph2e, minimum: 53 fF settles in a few ns
xsn1p rn ph2eb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
xsn2n rn ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to vcmi on ph1e, as the reset
xsn2p rn ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
cw_rn rn vss 2f $ wire load estimate

* n side array
xcn0_0 ln0 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn1_0 ln1 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn1_1 ln1 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_0 ln2 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_1 ln2 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_2 ln2 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_3 ln2 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_0 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_1 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_2 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_3 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_4 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_5 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_6 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_7 ln3 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_0 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_1 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_2 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_3 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_4 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_5 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_6 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_7 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_8 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_9 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_10 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_11 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_12 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_13 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_14 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_15 ln4 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_0 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_1 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_2 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_3 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_4 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_5 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_6 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_7 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_8 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_9 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_10 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_11 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_12 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_13 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_14 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_15 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_16 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_17 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_18 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_19 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_20 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_21 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_22 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_23 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_24 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_25 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_26 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_27 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_28 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_29 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_30 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_31 ln5 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
* wire load estimates, until drawn
cw_tb0 tb0 vss 1f $ wire load estimate
cw_t0 t0 vss 2f $ wire load estimate
cw_tb1 tb1 vss 1f $ wire load estimate
cw_t1 t1 vss 2f $ wire load estimate
cw_tb2 tb2 vss 1f $ wire load estimate
cw_t2 t2 vss 2f $ wire load estimate
cw_tb3 tb3 vss 1f $ wire load estimate
cw_t3 t3 vss 2f $ wire load estimate
cw_tb4 tb4 vss 1f $ wire load estimate
cw_t4 t4 vss 2f $ wire load estimate
cw_tb5 tb5 vss 1f $ wire load estimate
cw_t5 t5 vss 2f $ wire load estimate
cw_sp0 sp0 vss 1f $ wire load estimate
cw_vtrh vtrh vss 2f $ wire load estimate
cw_vtrl vtrl vss 2f $ wire load estimate
cw_lp0 lp0 vss 1f $ wire load estimate
cw_vcmo vcmo vss 2f $ wire load estimate
cw_sp1 sp1 vss 1f $ wire load estimate
cw_lp1 lp1 vss 1f $ wire load estimate
cw_sp2 sp2 vss 1f $ wire load estimate
cw_lp2 lp2 vss 1f $ wire load estimate
cw_sp3 sp3 vss 1f $ wire load estimate
cw_lp3 lp3 vss 1f $ wire load estimate
cw_sp4 sp4 vss 1f $ wire load estimate
cw_lp4 lp4 vss 1f $ wire load estimate
cw_sp5 sp5 vss 1f $ wire load estimate
cw_lp5 lp5 vss 1f $ wire load estimate
cw_cp cp vss 1f $ wire load estimate
cw_vcmi vcmi vss 2f $ wire load estimate
cw_sump sump vss 2f $ wire load estimate
cw_sn0 sn0 vss 1f $ wire load estimate
cw_ln0 ln0 vss 1f $ wire load estimate
cw_sn1 sn1 vss 1f $ wire load estimate
cw_ln1 ln1 vss 1f $ wire load estimate
cw_sn2 sn2 vss 1f $ wire load estimate
cw_ln2 ln2 vss 1f $ wire load estimate
cw_sn3 sn3 vss 1f $ wire load estimate
cw_ln3 ln3 vss 1f $ wire load estimate
cw_sn4 sn4 vss 1f $ wire load estimate
cw_ln4 ln4 vss 1f $ wire load estimate
cw_sn5 sn5 vss 1f $ wire load estimate
cw_ln5 ln5 vss 1f $ wire load estimate
cw_cn cn vss 1f $ wire load estimate
cw_sumn sumn vss 2f $ wire load estimate
.ends trimdac
