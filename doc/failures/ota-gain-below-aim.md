# OTA gain 65 dB against the 70 dB aimed at typical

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
