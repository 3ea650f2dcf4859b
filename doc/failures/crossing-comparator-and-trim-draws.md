# A wrong comparator decision and an odd trim step at two crossings

## Symptom
From `make crossings` (two seeded draws a corner, schematic, the trim bench with the
extracted array):
- At tt_r_low_c_high one comparator pair of 64 decided wrong at +-0.75 mV, half a trim step,
  while no pair's offset exceeded 0.31 mV.
- At ff_rc_high one draw of the `trim` bench gave a middle step of 1.14 mV against a mean of
  1.65 mV and a half step of 0.42 mV; the other draw gave 1.53 and 0.83 mV. At
  tt_r_high_c_low one draw gave a half step of 0.65 of the middle step.

## Cause
Both were the transient's tolerance. The comparator pair's latch regenerated the wrong way
with -23.8 mV at its floating inputs at the default reltol, and decided right at 1e-4; the
same run showed the latch clocked a second time in the gap after ph2
(`latch-evaluates-in-the-gap.md`). The trim steps were the `trim` bench's own: at ngspice's
default reltol its held output wandered by several tenths of a mV from cycle to cycle, and
the bench reads each code once (`trim-draw-summing-node-and-tolerance.md`).

## Status
Both mended and taken off `signoff/pending`. The reruns are in `doc/crossings.md`.
