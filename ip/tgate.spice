* Transmission-gate switches
* Both devices are low-Vt, so that the switch still conducts at mid-rail
* (0.81 V) with a 1.62 V supply at -40 C, where plain 1.8 V devices leave a gap.

.subckt tgate a b clk clkb vdd vss
xn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.7 k at 0.9 V tt, small charge injection for 2 to 3 unit caps
xp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest lvt length for conduction at ss_cold; it switches about 5 times the n half's gate charge, and the surplus lands on the summing-node common mode only
* wire load estimates, until drawn
cw_a a vss 2f $ wire load estimate
cw_b b vss 2f $ wire load estimate
.ends tgate

.subckt tgate_wide a b clk clkb vdd vss
xn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the on-resistance for 4 to 9 unit caps: 6 k worst at ss_cold, 0.1 % in 100 ns
xp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as tgate: the charge surplus lands on common mode only
* wire load estimates, until drawn
cw_a a vss 2f $ wire load estimate
cw_b b vss 2f $ wire load estimate
.ends tgate_wide
