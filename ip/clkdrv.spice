* Clock phase drivers and calibration gating

* Each phase is buffered into a true and a complement drive for the
* transmission gates. The complement is one inverter, the true drive two,
* so the pair is skewed by one inverter delay, far inside the 7 ns gap.
.subckt clkdrv ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd vss

* phase buffers
xi1b ph1 p1b vdd vss clkdrv_inv
xi1 p1b p1 vdd vss clkdrv_inv
xi2b ph2 p2b vdd vss clkdrv_inv
xi2 p2b p2 vdd vss clkdrv_inv
xi1eb ph1e p1eb vdd vss clkdrv_inv
xi1e p1eb p1e vdd vss clkdrv_inv
xi2eb ph2e p2eb vdd vss clkdrv_inv
xi2e p2eb p2e vdd vss clkdrv_inv

* calibration mode
xicb cal calb vdd vss clkdrv_inv
xic calb calp vdd vss clkdrv_inv

* input sampling in normal mode (ph1 and not cal) and in calibration (ph1 and cal)
xgn p1b calp p1n vdd vss clkdrv_nor
xinb p1n p1nb vdd vss clkdrv_inv
xgc p1b calb p1c vdd vss clkdrv_nor
xicb2 p1c p1cb vdd vss clkdrv_inv

* latch clock, only in calibration
* The latch evaluates once a cycle, from the fall of ph1e while the preamplifier still tracks
* its input, and is reset at the rise of ph2, when the preamplifier outputs are clamped to
* vcmo, so the kick of the reset never lands on a floating plate. It stays in reset through
* the gap after ph2 and through ph1. ph1e and ph2 alone are low both before ph2 and after it,
* so a set-reset flag, set by ph1e and cleared by ph2, tells the two gaps apart. The flag is
* set by the same phase that holds lclk low, so no edge order between ph1 and ph1e can let a
* pulse through. The output latch of the comparator holds cmp from one decision to the next.
xgf p2 p1seenb p1seen vdd vss clkdrv_nor
xgfb p1e p1seen p1seenb vdd vss clkdrv_nor
xgl p1e p1seenb calb lclk vdd vss clkdrv_nor3

* wire load estimates of the long clock nets
cw1 p1 vss 20f $ wire load estimate
cw2 p1b vss 20f $ wire load estimate
cw3 p2 vss 20f $ wire load estimate
cw4 p2b vss 20f $ wire load estimate
cw5 p1e vss 20f $ wire load estimate
cw6 p1eb vss 20f $ wire load estimate
cw7 p2e vss 20f $ wire load estimate
cw8 p2eb vss 20f $ wire load estimate
cw9 p1n vss 5f $ wire load estimate
cw10 p1nb vss 5f $ wire load estimate
cw11 p1c vss 5f $ wire load estimate
cw12 p1cb vss 5f $ wire load estimate
cw13 lclk vss 5f $ wire load estimate
cw14 p1seen vss 2f $ wire load estimate
cw15 p1seenb vss 2f $ wire load estimate
.ends clkdrv

.subckt clkdrv_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 ns edge into 40 tgate gates and 20 fF of wire
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n width for equal edges
.ends clkdrv_inv

.subckt clkdrv_nor a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load: one inverter and a few tgates
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xna
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, four times n width
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpa
.ends clkdrv_nor

.subckt clkdrv_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch clock, about 15 fF
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xna
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xna
xpa mida a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series triple, six times n width
xpb midb b mida vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xpa
xpc y c midb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xpa
* wire load estimates, until drawn
cw_mida mida vss 1f $ wire load estimate
cw_midb midb vss 1f $ wire load estimate
.ends clkdrv_nor3
