# OTA gain 63.5 dB against the 70 dB aimed at typical

## Symptom
`benches/blocks/ota_gain.sp` gives 63.5 dB for `ota` and 63.6 dB for `ota_sum` at tt
(schematic), the least over +-0.26 V per side. The 60 dB floor holds, with about 1 dB
to spare at ff_hot.

## Cause
The bias defines vcp so that the PMOS current source sits only 0.25 V below VDD. With a
saturation voltage near 0.2 V that device is barely saturated, and at L = 0.5 um the
cascode loses more. Together they held the gain near 50 dB in the first cut.

## Fix so far
The PMOS cascode runs at L = 1 um and a quarter of the vcp density, which lowers the
fold node and gives the source about 0.3 V. That reached 63.5 dB. Reaching 70 dB needs a
vcp that holds the source drain about 0.4 V below VDD, with 1 um references in `bias`.
That change waits for the corner work, because it moves every OTA's headroom at ss_cold.
