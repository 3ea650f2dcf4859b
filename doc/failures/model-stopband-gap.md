# Model optimistic in the stopband

## Symptom
At tt the `stop` bench gave 40.72 dB of attenuation at 600 kHz on transistors (extracted
array and amplifiers) and the model 40.93 dB. The differences were 0.210, 0.364 and
0.189 dB at tt, ss_cold and ff_hot in the sign-off run of 2026-12-23 04:16 (`bash .ci/run`
on a clean clone), against 0.05 dB for the project's row `model_stop_agreement`. At 200 kHz
the two agreed within 0.006 dB. The stopband rows are judged on the model, so their margin
read up to 0.36 dB too high.

## Cause
The model lacked two effects, and both matter only where the output is the small
difference of two branches of about unit size (0.010 of the input at 600 kHz).

The summer's input plates couple to Ca's top plate in the drawn array. During ph1, Ca's top
plate sits at VCMI while CF4' holds -w on its input plate (1.34 fF to Ca's top plate on each
side) and C4a holds f1 (0.78 fF). That charge joins OTA1's summing node on ph2, so f1 takes
a share of the held output, and through it of f2. The model counted both couplings in
`ps1`, as if they faced a quiet net. This is the f1 term of f2 that the earlier regression
of the sampled states found.

The two branches also sampled the input at different instants. Ca (5 units) and Cb2
(4 units) took the input through an input switch and a ph1 right-plate switch of the same
size (`tgate_wide`), and each capacitor's charge lags the input by about the switches'
on-resistance times the capacitor and its wiring. Ca lagged Cb2 by 0.30 ns at tt, 0.91 ns
at ss_cold and 0.19 ns at ff_hot (the regression below, with the coupling's share of f1
taken out). A lag common to both branches only delays the input and leaves the gain alone.

## How it was found
Each scratch run below is one `stop` run of a scratch configuration at tt (a corner where
named), on the extracted array and amplifiers, with three tones at the input (600 kHz and
1 MHz at 0.5 V, 170 kHz at 0.1 V differential) and the states sampled over 40 cycles after
80 cycles of settling. It cuts one candidate coupling, with bench sources only in these
runs. The f1 update was regressed on f1[n-1], x[n] and a constant, then with f2[n] added
(the f2 term), then with the input's slope at the sampling instant also added, which gives
each branch's lag. The lags are counted from the record's sampling point, 114 ns into ph1,
so only their difference counts.

| Run (2026-12-23) | Change | 600 kHz (dB) | f2 term | f2 term with the slope | Lag of Ca, Cb2 (ns) |
|---|---|---|---|---|---|
| 08:20 | none | 40.774 | -1.94e-3 | -1.07e-3 | 0.52, 0.15 |
| 08:28 | OTA1's vcmi and vcmo switches on bench sources | 40.758 | -1.96e-3 | -1.06e-3 | 0.54, 0.15 |
| 08:24 | vcmi and vcmo switches of OTA2 and OTA3 on bench sources | 40.787 | -1.95e-3 | -1.07e-3 | 0.53, 0.17 |
| 08:35 | OTA1's switches on a clock driver of their own | 40.513 | -2.11e-3 | -1.06e-3 | 0.61, 0.07 |
| 08:31 | array couplings between OTA1's nets and branch 2's nets moved to vss | 40.827 | -2.02e-3 | -1.13e-3 | 0.54, 0.21 |
| 09:19 | array couplings between OTA1's nets and every other net moved to vss | 40.976 | -0.97e-3 | -0.04e-3 | 0.47, 0.21 |
| 09:26 | only Ca's top plate to the CF4' and C4a input plates moved to vss | 40.868 | -0.88e-3 | +0.04e-3 | 0.45, 0.15 |
| 08:31 | Cb2's input and right-plate switches at 0.8 of `tgate_wide` | 40.889 | -1.94e-3 | -1.06e-3 | 0.53, 0.41 |
| 08:35 | the same at 0.74 | 40.929 | -1.92e-3 | -1.07e-3 | 0.51, 0.50 |
| 08:55, ss_cold | none | 40.605 | -8.05e-3 | -1.01e-3 | 3.51, 2.53 |
| 08:55, ff_hot | none | 40.806 | -1.03e-3 | -1.22e-3 | 0.01, -0.26 |

The ladder taps and the clock lines left the f2 term where it was, and so did the couplings
between the two branches' own nets. It went only when Ca's top plate lost its couplings to
the summer's input plates (09:26). The rest of the plain term is the lag: over three tones
f2 is nearly a combination of x, its slope and f1's past, and the same regression on the
charge equations of `doc/model.md` (unit counts, no coupling) with Ca lagging Cb2 by
0.37 ns gives -1.08e-3, and nothing once the slope is a regressor. The clock driver run
shows the lag at work: Ca sampled later still and the attenuation fell by 0.26 dB.

The three-tone figures compare these runs with each other only. Against the single tone of
the `stop` bench they read 0.05 dB high before the fix, so the attempts below are judged on
the `stop` bench.

## Fix
The model counts the two couplings with the input (`ps1w` and `ps1f`, read from the
extracted array by the model bench), and Cb2's switches are narrower than Ca's so that the
two branches sample at the same instant. The input switch and the right-plate switch move
Cb2's lag by different amounts at each corner: at 0.8 of `tgate_wide`, the input switch
alone made Cb2 later by 0.11, 0.31 and 0.06 ns at tt, ss_cold and ff_hot, and the
right-plate switch alone by 0.14, 0.54 and 0.07 ns (three-tone runs between 08:57 and
09:05). So each has its own width (`tgate_cb2` and `tgate_cb2_plate`).

Every attempt is `signoff sim signoff/litaf.toml stop --corner C` on 2026-12-23, on the
extracted array and amplifiers and the model, Attempts 2 and 3 in a scratch copy of the
project with that sizing. The figures are model minus transistors at
600 kHz (signed), with the size of the 1 MHz difference in parentheses where it was run.

| Attempt | Model | Cb2 input, right-plate switch | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|---|---|
| 1 | without the coupling | 0.74, 0.74 | +0.001 | -0.110 (0.111) | +0.032 (0.135) | 08:38, 08:41, 08:48 |
| 2 | without the coupling | 0.57, 1 | | +0.005 (0.067) | +0.117 (0.197) | 09:06 |
| 3 | without the coupling | 0.86, 0.73 | +0.020 (0.069) | -0.045 (0.045) | +0.039 (0.138) | 09:13, 09:19 |
| 4 | with the coupling | 0.86, 0.82 | -0.021 (0.069) | -0.006 (0.020) | +0.000 (0.126) | 09:40, 09:34, 09:37 |

Attempts 1 to 3 sized the switches against the model without the coupling, so the switches
had to make up for it as well. Attempt 3 met the row at every corner, but with up to 0.14 dB
left at 1 MHz, since a skew that cancels the coupling at one tone does not cancel it at
another. Attempt 2 was run at two corners only. With the coupling in the model, the model's
attenuation fell by 0.090 dB at 600 kHz and rose by 0.038 dB at 1 MHz at tt (`model` runs
of 08:38 and 09:31, model), as the 09:26 cut moved the transistors the other way (+0.094 and
-0.038 dB). A linear fit of the first three attempts and the sign-off figures at each
corner against the new model then gave Attempt 4, which meets the row at every corner.

Attempts before the cause was known are not counted: halving the clock and tone (a
diagnostic, 0.06 dB off the gap) and two resizings of the right-plate switches for their
channel charge, which left 0.25 and 0.28 dB at tt and were not taken.

The f2 term, as a share of the input (f2 is 0.25 of it in these runs):

| Regression of f1 | Before, 08:20 | After, 09:44 |
|---|---|---|
| plain | 4.9e-4 | 4.8e-4 |
| plain, the model's coupling term taken out of f1 | 2.3e-4 | 2.2e-4 |
| with the slope, the coupling term taken out | 7e-6 | 1.2e-5 |

The runs are the three-tone runs at tt before the fix and with Attempt 4 (extracted array
and amplifiers). Once the model's term is taken out, the f2 term with the slope in the
regression is below 2e-5 of the input, so nothing else couples f2 into f1. The plain term
that is left is the lag again: after the fix Ca still lags Cb2 by 0.10 ns at tt, where the
switch widths were set for the gain at all three corners rather than for the lag at one.
The 1 MHz difference is up to 0.13 dB (ff_hot) and has no row.

## Status
Met at every corner with Attempt 4. `passband` at tt gives -0.2987 dB at 100 kHz, THD
-79.1 dB and 0.948 mW (`signoff sim signoff/litaf.toml passband --corner tt --samples 0`,
09:48, extracted array and amplifiers), and `edge` at tt -0.1588 dB at 200 kHz, 0.0081 dB
from the model (10:03, extracted array and amplifiers, and the model). The `stop` bench now
runs the filter twice, so it takes about twice as long.
