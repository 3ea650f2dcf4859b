# OTA gain under 60 dB at fast, hot and 1.62 V

## Symptom
At the ff_hot_lv crossing (ff, 1.62 V, 125 C) the `ota` bench gives a least gain of 56.5 to
57.7 dB over +-0.26 V a side for both cells, and 46 to 47 dB at +-0.35 V (`make crossings`,
two seeded draws, schematic). The three sign-off corners give 64.4 dB or more.

## Cause
Not checked node by node. The likeliest is the PMOS side leaving saturation at the top of
the swing on the low supply, as it does at ss_cold (`ota-gain-below-aim.md`).

## Status
Open and listed in `signoff/pending` as `crossing_ota_gain`. The whole filter at that
crossing still gives -0.327 dB at 100 kHz and -71.6 dB of THD (extracted array). The mend
is the longer PMOS side that the 70 dB aim needs anyway.
