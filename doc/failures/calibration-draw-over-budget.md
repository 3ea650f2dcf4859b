# Calibration draws over their time budget

## Symptom
With the amplifiers drawn, one calibration draw took 26 to 31 s with 8 draws at a time, and
the 600 draws of the sign-off run about 306 of its 417 CPU-minutes (clean-clone CI of
2026-12-23 04:16, 55 min 41 s on 8 cores). The budget is a draw under 10 s with 8 at a
time, so that CI stays under 30 minutes on 8 cores and under 200 CPU-minutes in all, which
a machine with 2 cores can still finish inside 120 minutes.

## Cause
Each draw runs four decks on transistors with the extracted cells, and two of them are
clocked transients. A clocked cycle of the trim deck costs 110 to 140 time points whatever
its length, because each of the 16 corners of the bench phases is a breakpoint after which
ngspice restarts the step, and each point evaluates about 400 transistors (`ota_sum` alone
has 128 single-finger devices, the trim DAC 138). The trim deck needs a settled common mode
before it reads code 0 (the CMFB settles by about 0.6 a cycle from its start) and the summer
keeps 0.4 % of the last change, so a large code change needs a second cycle. Setting up the
extracted OTAs with their mismatch takes about 0.4 s an instance in every deck that holds
them. The decision noise now needs all four OTAs in the noise deck (R28), which made that
deck about 2 s longer.

## Attempts
Times are user plus system seconds of each deck alone on one thread, for draw 1 at tt, on
the extracted array and amplifiers. Every change that was taken was checked against a
reference at reltol 1e-4 (`doc/calibration-draw.md`: every trim step within 0.020 mV, full
scale within 0.032 mV, every comparator offset equal, three draws at each corner).

| Attempt | Change | Trim | Comparator | Noise | OTA | Taken |
|---|---|---|---|---|---|---|
| before | the decks of the amplifier landing | 13.9 | 3.2 | 1.4 | 1.0 | |
| 1 | trim: 10 settling cycles, the first 6 at reltol 1e-2, small codes one cycle (23 cycles in place of 30); comparator: one settling cycle, 2 ns step, reltol 3e-4 | 9.6 | 2.0 | | | yes |
| 2 | trim: the CMFB node started at the replica level through `alterparam` and `reset`, 4 settling cycles | 8.9 | | | | no: the second netlist read costs 0.5 s, against 9.4 s for Attempt 1 in the same session |
| 3 | trim: bench phases from behavioural sources with tanh edges, so no breakpoints | 4.7 | | | | no: every step read wrong by millivolts, the cause not traced (with no breakpoints the 20 ns step limit may pass over phase edges) |
| 4 | noise: kT from a bench resistor's temperature in place of a `.noise` run of its own | | | 3.2 | | yes |

With the two-part decision noise and Attempts 1 and 4, one draw takes about 16.5 s alone at
tt (trim 10.2, comparator 2.1, noise 3.2, OTA 0.8 s, 2026-12-23 10:02 on a quiet machine).

## Status
Open. The budget needs about a third of the present draw, and none of the ways tried gets
there without changing what each deck measures. The sign-off run's figures are in the
README and in `signoff/pending` (`calibration_draw_time`, `ci_time`).
