* StrongARM latch with set-reset output
.subckt latch inp inn clk q qb vdd vss

* StrongARM core
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a fast integration phase
xm1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT for drive at a 0.81 V input common mode, 2.4 um2 for offset
xm2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xm1
xn1 xp xn dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, its offset reaches the input only partly
xn2 xn xp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xn1
xp1 xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice minimum length, trades some regeneration speed for matching
xp2 xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xp1

* reset
xr1 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges well inside the reset time
xr2 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xr1
xr3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the input pair drains so no decision is remembered
xr4 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xr3

* buffers
* Both core nodes see an inverter, so their load does not depend on the state of q.
xip ip xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the core
xin ip xp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the core
xjp jn xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xip
xjn jn xn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xin

* set-reset latch, q high after xp falls
xa1 qa qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS of a NOR2, twice the NMOS
xa2 q jn qa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xa3 q jn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few fF of logic
xa4 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xb1 qba q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xa1
xb2 qb ip qba vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xa2
xb3 qb ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xa3
xb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xa4
* wire load estimates, until drawn
cw_tail tail vss 1f $ wire load estimate
cw_dp dp vss 1f $ wire load estimate
cw_inp inp vss 2f $ wire load estimate
cw_dn dn vss 1f $ wire load estimate
cw_inn inn vss 2f $ wire load estimate
cw_xp xp vss 1f $ wire load estimate
cw_xn xn vss 1f $ wire load estimate
cw_ip ip vss 1f $ wire load estimate
cw_jn jn vss 1f $ wire load estimate
cw_qa qa vss 1f $ wire load estimate
cw_qb qb vss 2f $ wire load estimate
cw_q q vss 2f $ wire load estimate
cw_qba qba vss 1f $ wire load estimate
.ends latch
