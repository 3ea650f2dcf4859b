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

* Cb2 samples the input with the same lag as Ca. Each capacitor's charge lags the input by
* about its switches' on-resistance times its capacitance and wiring, and in the stopband
* a lag difference between the two branches moves the output by several per cent. The
* widths were set by stop runs at the three corners: the input switch and the right-plate
* switch move the lag by different amounts from corner to corner, so each has its own size.
.subckt tgate_cb2 a b clk clkb vdd vss
xn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ input switch, 0.86 of tgate_wide
xp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=3.44 l=0.35 ad=0.9976 as=0.9976 pd=7.46 ps=7.46 $ same ratio as tgate
* wire load estimates, until drawn
cw_a a vss 2f $ wire load estimate
cw_b b vss 2f $ wire load estimate
.ends tgate_cb2

.subckt tgate_cb2_plate a b clk clkb vdd vss
xn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ ph1 right-plate switch, 0.82 of tgate_wide
xp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=3.28 l=0.35 ad=0.9512 as=0.9512 pd=7.14 ps=7.14 $ same ratio as tgate
* wire load estimates, until drawn
cw_a a vss 2f $ wire load estimate
cw_b b vss 2f $ wire load estimate
.ends tgate_cb2_plate
