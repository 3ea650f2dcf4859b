# OTA gain 65 dB against the 70 dB aimed at typical (mended)

## Symptom
The first cut gave 63.5 dB for `ota` and 63.6 dB for `ota_sum` at tt, the least over
+-0.26 V per side, from a block bench with a bench-only bias stand-in. Once the OTAs were
built from the same unit devices as the bias replica (`doc/failures/cmfb-output-common-mode.md`),
the tail no longer ran 12 % above its nominal current, the cascode branches carried their full
current, and the `ota` bench gave 60.6 dB at tt and 58.5 dB at ff_hot, below the 60 dB floor.

## Cause
The PMOS top sources sat only about 0.3 V below VDD, barely saturated, and the fold node
carries the input device's output resistance in parallel with theirs. The gain is set by that
side of the output, not by the NMOS side: a sink twice as long lowered the gain at ff_hot
slightly.

## Fix
Two changes, both in the schematic:

| Change | ff_hot | ss_cold | tt |
|---|---|---|---|
| units as the replica, top sources 50 uA, vcp resistor 16 k | 58.5 | 61.5 | 60.6 |
| top sources 47.5 uA (branch 7.5 uA) | 60.0 | | |
| vcp resistor about 21 k | 62.5 | 63.9 | |
| vcp resistor about 27 k (taken) | 64.4 | 63.9 | 65.0 |

Figures are the least gain over +-0.26 V per side in dB (`signoff sim signoff/litaf.toml ota`
at each corner, schematic). The 27 k resistor holds the top sources about 0.35 V below VDD.
At ss_cold the gain falls from 67.1 dB at zero swing to 63.9 dB at 0.26 V a side, because the
PMOS cascode leaves saturation at the top of the swing, so moving vcp on toward 0.4 V would
lower the least gain there. The 70 dB aim at typical is still missed by 5 dB. Reaching it
needs more output resistance on the PMOS side (a longer top source and PMOS cascode, with
the vbp and vcp references changed to match) at the cost of fold-node capacitance and so of
phase margin for OTA1.

## Second fix: a longer PMOS side
Printing each device's operating point across the swing showed where the gain went. At tt and
zero swing the PMOS side gave about 3.9 Mohm against 51 Mohm on the NMOS side. The fold node
carried 19 uS (the four top source units 12.7 uS, the input device 6.4 uS), and the PMOS
cascode, with L = 1 at 7.5 uA, had an intrinsic gain of only 53. At the top of the swing the
cascode's drain-source voltage fell to 0.17 V at ff, 125 C, 1.62 V, where it is no longer a
cascode. The fix makes the top sources long and wide (W/L = 19 at L = 2, so their saturation
voltage drops by about 0.05 V and the cascode gets that headroom) and the cascode a little
longer. Every size change was copied into the bias replica and the vbp reference, so vcmr and
vbp still track. The cascode's gate capacitance sits on the fold node, so each step was also
judged on OTA1's phase-1 loop, the first to lose margin.

| Top source unit | PMOS cascode | vcp resistor | tt | ff_hot_lv | ss_cold | OTA1 loop, tt |
|---|---|---|---|---|---|---|
| 9.5/1 | 64/1 | l = 26.2 (before) | 65.2 | 56.5 | 63.9 | 76.0 |
| 38/2 | 64/2 | l = 28 | 73.6 | 65.0 | 73.1 | 52.6 |
| 19/1 | 64/2 | l = 24 | 69.1 | 61.7 | | 59.2 |
| 19/2 | 64/1 | l = 20 | 66.9 | 58.8 | 67.0 | 73.5 |
| 38/2 | 64/1 | l = 28 | 68.5 | 62.0 | 67.7 | 69.4 |
| 38/2 | 48/1.5 | l = 28 | 71.2 | 63.3 | 70.8 | 63.0 |
| 38/2 | 56/1.25 | l = 28 (taken) | 70.1 | 63.0 | 69.5 | 66.3 |

Sizes are W/L in um for `ota` (`ota_sum` has twice the width). Gains are the least over
+-0.26 V a side in dB, from the ota bench's gain stage alone in a small deck through
`signoff sim` (schematic), and the last column is OTA1's phase-1 differential phase margin in
degrees from the stability bench cut down to that loop. The long cascode at L = 2 is the
largest gain step but its gate capacitance halves the fold-node pole's distance from
crossover. A 1.5 um cascode left 63 deg at tt, too close to the floor once the layout's
wiring is added.

The last 4 deg came from the load: `xcl1` and `xcl2` went from 19 x 19 um to 22 x 22 um (about
990 fF), which puts OTA1's loop at 36 MHz instead of 41 MHz at ff_hot and gives 65.8 deg there
against 62.4 deg. The 0.1 % settling in 100 ns needs only about 11 MHz.

With the taken sizes the full benches gave, on the schematic with the extracted array
(`signoff sim signoff/litaf.toml BENCH --corner C`, 2026-12-23 about 01:52 to 02:08):

| Figure | tt | ss_cold | ff_hot | ff_hot_lv |
|---|---|---|---|---|
| `ota` least gain over +-0.26 V a side (dB) | 70.1 | 69.5 | 68.6 | 63.0 |
| `ota_sum` least gain over +-0.26 V a side (dB) | 70.1 | 69.5 | 68.6 | 63.0 |
| Gain at +-0.35 V a side (dB) | 67.8 | 64.0 | 67.3 | 54.6 |
| Differential phase margin, worst loop (deg) | 69.2 | 75.0 | 65.8 | |
| Common-mode phase margin, worst loop (deg) | 89.8 | 88.1 | 90.0 | |
| Supply power (mW) | 0.949 | 0.845 | 1.088 | |
| Gain at 100 kHz (dB) | -0.299 | -0.293 | -0.302 | |
| THD at 100 kHz (dB) | -79.0 | -77.7 | -86.7 | |
| Start-up (cycles) | 8 | 6 | 6 | |

The ff_hot_lv column is from `benches/crossings/crossings.toml`. THD at tt went from -84.0 to
-79.0 dB, still far inside its -60 dB row.

Once drawn, the OTAs needed 25 um load capacitors (`ota-phase-margin-drawn.md`). With both
OTAs and the array extracted, the same benches gave (2026-12-23, about 02:20 to 02:45):

| Figure | tt | ss_cold | ff_hot | ff_hot_lv |
|---|---|---|---|---|
| `ota` and `ota_sum` least gain over +-0.26 V a side (dB) | 70.2 | 69.6 | 68.6 | 63.0 |
| Gain at +-0.35 V a side (dB) | 67.9 | 64.3 | 67.3 | 54.6 |
| Differential phase margin, worst loop (deg) | 67.6 | 72.9 | 65.3 | |
| Common-mode phase margin, worst loop (deg) | 89.5 | 87.4 | 89.8 | |
| Supply power (mW) | 0.946 | 0.840 | 1.088 | |
| Gain at 100 kHz (dB) | -0.298 | -0.293 | -0.302 | |
| THD at 100 kHz (dB) | -82.6 | -77.1 | -74.7 | |
| Start-up (cycles) | 9 | 8 | 6 | |
