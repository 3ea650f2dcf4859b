# Trim steps read from an unsettled summer and a loose transient tolerance

## Symptom
The trim DAC's per-draw deck (`benches/blocks_trim.sp`) settled 6 cycles from an operating
point that gmin stepping had forced, held each code one cycle, and took every reading
against code 0 on a decay of one half per cycle written into the deck. At the ff_rc_high
crossing, one draw of the `trim` bench gave a middle step of 1.14 mV and a half step of
0.42 mV, against 1.53 and 0.83 mV in the other draw (`doc/crossings.md`).

## Cause
Two separate ones.

The node still moving in the draw deck was OTA4's summing-node pair, g4p and g4n. They have
no DC path. The operating point, with every switch open, left their common mode at 1.226 V
at tt, 0.22 V above the 1.006 V that the clocks hold them at. Every ph2 they share charge
with the summer's switched capacitors, whose far plates are reset to vcmi on ph1e, so the
error halves each cycle (8.1, 4.1, 2.0 and 1.0 mV over cycles 6 to 10). The held output at
code 0 followed it by about 5 uV per mV (41, 20, 10 and 5 uV), and that was the decay of one
half per cycle that the deck corrected for. The ladder taps moved too, by about 0.65 a cycle,
but their common level hardly reaches w (0.9 mV left on vcmo at cycle 8 moved w by under
1 uV).

The crossing's small steps came from the transient, not the circuit. With the netlists of
that run, the held output of the `trim` bench at code 31 wandered from 4.48 to 5.32 mV from
one cycle to the next in the odd draw (ngspice's default reltol of 1e-3), and the bench reads
each code once. The same draw run with reltol 1e-4 held within 30 uV from cycle to cycle and
gave a middle step of 1.565 mV and a half step of 0.806 mV, as the other draw did (1.567 and
0.806 mV). A charge error that the tolerance leaves on a floating summing node shows in one
sample only, because CF4' takes the last sample's charge away, so it looks like a wrong
reading of one code.

## Fix
The draw deck starts its clocks 1 ns into ph1, so the operating point has every ph1 switch
closed, and `.ic` puts g4p and g4n at vcmi (5/9 of the supply, the ladder's ratio), the
outputs at vcmo and OTA4's CMFB node at 0.4 of the supply, near vcmr. Dynamic gmin stepping
then completes, where it failed before and left OTA4's outputs at 0.04 V at tt. It
settles 14 cycles at code 0, holds each code two cycles and reads the last, 30 cycles in
all, and takes each bit straight against code 0. It also reads code 63, and the draw fails
(`tools/blocks.tcl`) where the six bits do not add up to the full-scale change within 2 %.
They never add up exactly. The common plates float on ph2, so the charge that the taps give
the array depends on the code, and the bits alone come to 0.65 mV (0.7 %) more than full
scale at tt, 0.96 mV (1.1 %) at ss_cold and 0.45 mV (0.4 %) at ff_hot.

The draw deck first kept reltol 2e-3 for its run time. With the schematic amplifiers, against
reltol 1e-4 at tt the steps and the half step moved by at most 0.011 mV and full scale by
0.03 mV, and at ss_cold and ff_hot every step but the MSB by under 0.005 mV (the MSB by
0.1 mV at ff_hot). With OTA4 and its CMFB extracted, a 200-draw calibration run at tt
(`signoff sim signoff/litaf.toml calibration --corner tt --samples 200`, 2026-12-23) lost
draw 91 to the full-scale check: its bits 1 and 0 read 3.82 and 2.38 mV where the same deck
at 1e-4 reads 3.05 and 1.53 mV. At 1e-3 that draw reads every step within 0.03 mV of 1e-4,
in 18 s against 16 s at 2e-3 and 34 s at 5e-4 (one thread, alone), so the deck runs at 1e-3. The `trim` bench,
which reads each code once and is not run per draw, now runs at reltol 1e-4.

The deck has since been cut to 23 cycles (`doc/calibration-draw.md`). It settles 10 cycles,
the first six at reltol 1e-2, reads code 0 in the last, and holds only the codes from 4 up
for two cycles, because the summer keeps about 0.4 % of the last change in the next sample.
