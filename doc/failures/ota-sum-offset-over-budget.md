# OTA4 offset above its 1 mV budget

## Symptom
The `ota` bench (36 seeded draws of each cell at tt, schematic,
`signoff sim signoff/litaf.toml ota --corner tt --samples 3`) gives an input-referred offset of
1.46 mV sigma for `ota_sum` against the plan's 1 mV, and 2.03 mV for `ota`.

## Cause
The 64 um2 lvt input pair alone is about 0.6 mV sigma by the kit's figures, and the PMOS top
sources add about as much again through their current mismatch.

## Status
Not fixed. The output offset before calibration is V1 + V2 + 4.2 V4, about 6.8 mV sigma with
these figures (3 sigma about 20 mV), which stays inside the +-42.5 mV trim range at 1.62 V,
so the specification's rows are not at risk. Meeting 1 mV would need about twice the area in
the input pair and the top sources, which adds input capacitance to the loop with the lowest
feedback factor.
