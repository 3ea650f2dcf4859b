* Litaf 6-bit capacitor trim DAC
.subckt trimdac t0 t1 t2 t3 t4 t5 half sump sumn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcmo vcmi vtrh vtrl vdd vss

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
* The series unit's top plate faces the summing node, so its bottom-plate parasitic
* stays off the OTA4 input. On the common plate it only scales the step slightly.
xcsp rp cp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ series unit, keeps the summing-node load under 53 fF
* The series unit's far plate is switched like every summer input. Left on the summing
* node through ph1, the reset would pull the ph2 charge back out while the output is held.
xsp1n rp ph2e sump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the summing node on ph2e, minimum: 53 fF settles in a few ns
xsp1p rp ph2eb sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
xsp2n rp ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to vcmi on ph1e, as the reset
xsp2p rp ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
cw_rp rp vss 2f $ wire load estimate

* p side array
xcp0_0 cp lp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp1_0 cp lp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp1_1 cp lp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_0 cp lp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_1 cp lp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_2 cp lp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp2_3 cp lp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_0 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_1 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_2 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_3 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_4 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_5 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_6 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp3_7 cp lp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_0 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_1 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_2 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_3 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_4 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_5 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_6 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_7 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_8 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_9 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_10 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_11 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_12 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_13 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_14 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp4_15 cp lp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_0 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_1 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_2 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_3 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_4 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_5 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_6 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_7 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_8 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_9 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_10 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_11 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_12 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_13 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_14 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_15 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_16 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_17 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_18 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_19 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_20 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_21 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_22 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_23 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_24 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_25 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_26 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_27 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_28 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_29 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_30 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcp5_31 cp lp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit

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
xcsn rn cn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ series unit, keeps the summing-node load under 53 fF
xsn1n rn ph2e sumn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the summing node on ph2e, minimum: 53 fF settles in a few ns
xsn1p rn ph2eb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
xsn2n rn ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to vcmi on ph1e, as the reset
xsn2p rn ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with the nmos
cw_rn rn vss 2f $ wire load estimate

* n side array
xcn0_0 cn ln0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn1_0 cn ln1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn1_1 cn ln1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_0 cn ln2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_1 cn ln2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_2 cn ln2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn2_3 cn ln2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_0 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_1 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_2 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_3 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_4 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_5 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_6 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn3_7 cn ln3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_0 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_1 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_2 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_3 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_4 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_5 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_6 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_7 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_8 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_9 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_10 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_11 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_12 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_13 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_14 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn4_15 cn ln4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_0 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_1 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_2 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_3 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_4 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_5 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_6 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_7 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_8 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_9 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_10 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_11 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_12 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_13 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_14 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_15 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_16 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_17 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_18 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_19 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_20 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_21 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_22 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_23 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_24 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_25 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_26 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_27 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_28 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_29 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_30 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xcn5_31 cn ln5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
* half step
* One more unit a side, swung from vcmo to vtrh (vtrl on the n side) when half is high and
* left at vcmo when it is low. Vcmo sits 22 ladder units from each tap, half the 44-unit swing
* of a bit, so the unit adds exactly half a step with no new tap.
xinvhn hb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinvhp hb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
xshphn sph half vtrh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit selects
xshphp sph hb vtrh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsmphn sph hb vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit selects
xsmphp sph half vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2phn lph ph2 sph vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit switches
xs2php lph ph2b sph vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1phn lph ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit switches
xs1php lph ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xcph cp lph sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, half step
xslnhn snh half vtrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit selects
xslnhp snh hb vtrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xsmnhn snh hb vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit selects
xsmnhp snh half vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs2nhn lnh ph2 snh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit switches
xs2nhp lnh ph2b snh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xs1nhn lnh ph1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bit switches
xs1nhp lnh ph1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the nmos for a flat on-resistance
xcnh cn lnh sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, half step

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
cw_half half vss 2f $ wire load estimate
cw_hb hb vss 1f $ wire load estimate
cw_sph sph vss 1f $ wire load estimate
cw_lph lph vss 1f $ wire load estimate
cw_snh snh vss 1f $ wire load estimate
cw_lnh lnh vss 1f $ wire load estimate
.ends trimdac
