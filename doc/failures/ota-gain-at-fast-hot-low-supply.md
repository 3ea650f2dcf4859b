# OTA gain under 60 dB at fast, hot and 1.62 V

## Symptom
At the ff_hot_lv crossing (ff, 1.62 V, 125 C) the `ota` bench gives a least gain of 56.5 to
57.7 dB over +-0.26 V a side for both cells, and 46 to 47 dB at +-0.35 V (`make crossings`,
two seeded draws, schematic). The three sign-off corners give 64.4 dB or more.

## Cause
The PMOS side. At the top of the swing (1.06 V on a 1.62 V supply) the top source took 0.39 V
for a saturation voltage of 0.26 V, which left the PMOS cascode 0.17 V against its own 0.11 V.
The cascode's output conductance rose fourfold and the PMOS side fell to 0.8 Mohm. The NMOS
side still had 35 Mohm.

## Fix
The longer and wider top sources and the longer PMOS cascode of `ota-gain-below-aim.md`. The
least gain over +-0.26 V a side at ff_hot_lv is now 63.0 dB for both cells
(`signoff sim benches/crossings/crossings.toml ota --corner ff_hot_lv`, schematic, no
mismatch), and the same with both cells drawn and extracted. At +-0.35 V a side it is
54.6 dB, against 46 to 47 dB before.
