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
Not found. For the comparator, the first decisions after the operating point are the first
suspect (`comparator-low-gain-pair.md`). For the trim DAC, the ladder taps recover most
slowly with high resistors and high capacitors (about 200 ns against a 250 ns cycle), and
the bench reads each code after six cycles.

## Status
Open and listed in `signoff/pending` as `crossing_comparator` and `crossing_trim`. Neither
breaks monotonicity or moves the calibration residual past about 0.75 mV.
