# Crossings of the specification's ranges

The three sign-off corners hold the supply and temperature together (slow and cold at 1.62 V,
fast and hot at 1.98 V) and move the passives with the transistors. The specification allows
the other crossings too, so each block's shortest bench and the two whole-filter benches that
fail first (start-up and the 100 kHz passband) were run once outside CI, with `make -j 8
crossings`, at six more corners of `benches/crossings/crossings.toml`:

| Corner | Transistors | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high, high |
| ff_hot_lv | ff | 1.62 V | 125 C | low, low |
| ss_rc_low | ss | 1.62 V | -40 C | low, low |
| ff_rc_high | ff | 1.98 V | 125 C | high, high |
| tt_r_high_c_low | tt | 1.8 V | 27 C | high, low |
| tt_r_low_c_high | tt | 1.8 V | 27 C | low, high |

The block benches (`ota`, `bias`, `comparator`, `trim`) ran with two seeded mismatch draws on
the schematic (the `trim` bench with the extracted array), and the whole filter without
mismatch, schematic blocks with the extracted array. The figures are in
`doc/crossings_figures.md`, generated from the run folders of 2026-12-22 (18:40 to 19:40).
Three block runs were killed for memory while too many ran at once and were run again.

## What held
At every crossing the filter started within 8 cycles (limit 100), its gain at 100 kHz stayed
between -0.327 and -0.301 dB, and its THD was -71.6 dB or lower (limit -60 dB, worst at
ff_hot_lv). Away from ff_hot_lv the least OTA gain over +-0.26 V a side stayed at or above
63.7 dB (ss_rc_low). The comparator's offset stayed at or below 0.21 mV sigma, and its preamp
gain at or above 24.2.

## What broke, and was mended
- **OTA gain at ff_hot_lv.** Fast transistors at 125 C on a 1.62 V supply gave both
  OTA cells a least gain of 56.5 to 57.7 dB over +-0.26 V a side, under the plan's 60 dB
  floor, because the PMOS cascode left saturation at the top of the swing. The longer PMOS side
  of `doc/failures/ota-gain-below-aim.md` gives 63.0 dB there now (schematic, no mismatch);
  `doc/crossings_figures.md` still holds the run before the change.
- **Comparator at tt_r_low_c_high.** One pair of 64 decided wrong at half a trim step
  (0.75 mV), although no pair's offset exceeded 0.31 mV there. Run again on the netlists of
  that run, the pair's latch regenerated the wrong way with -23.8 mV at its inputs (the input
  times the preamplifier gain) at ngspice's default reltol, and decided every level right at
  1e-4, so the decision was the transient's. The `comparator` bench now runs at 1e-4. The
  same run showed the latch clocked a second time in the gap after ph2, which is mended
  (`doc/failures/latch-evaluates-in-the-gap.md`). The bench again (`signoff sim
  benches/crossings/crossings.toml comparator --corner tt_r_low_c_high --samples 2`,
  schematic) made no wrong decision among the 1408 at half a step or more, with an offset of
  0.161 mV sigma over 64 pairs.
- **Trim DAC at ff_rc_high.** In one of the two draws the middle step (code 31 to 32) was
  1.14 mV against a mean step of 1.65 mV, and the half step 0.42 mV; the other draw gave
  1.53 and 0.83 mV. At tt_r_high_c_low one draw gave a half step of 0.65 of the middle step.
  Neither was real. The `trim` bench reads each code once, and at ngspice's default reltol
  the held output wandered by several tenths of a mV from one cycle to the next. The same
  draw on the netlists of that run gave 1.565 and 0.806 mV at reltol 1e-4
  (`doc/failures/trim-draw-summing-node-and-tolerance.md`). The bench now runs at 1e-4, and
  both crossings again (`signoff sim benches/crossings/crossings.toml trim --corner C
  --samples 2`, extracted array) gave a middle step of 1.547 to 1.564 mV and a half step of
  0.796 to 0.801 mV at ff_rc_high, and 1.403 to 1.413 and 0.730 to 0.737 mV at
  tt_r_high_c_low, 0.51 to 0.53 of the middle step.
