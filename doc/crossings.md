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

## What broke, and is listed
- **OTA gain at ff_hot_lv (mended).** Fast transistors at 125 C on a 1.62 V supply gave both
  OTA cells a least gain of 56.5 to 57.7 dB over +-0.26 V a side, under the plan's 60 dB
  floor, because the PMOS cascode left saturation at the top of the swing. The longer PMOS side
  of `doc/failures/ota-gain-below-aim.md` gives 63.0 dB there now (schematic, no mismatch);
  `doc/crossings_figures.md` still holds the run before the change.
- **Comparator at tt_r_low_c_high.** One pair of 64 decided wrong at half a trim step
  (0.75 mV), although no pair's offset exceeded 0.31 mV there. The cause is not found; the
  likeliest is the first decisions after the operating point, as in
  `doc/failures/comparator-low-gain-pair.md`. A wrong decision at 0.75 mV adds at most that
  much to the calibration residual, which the model stage will carry. Listed in
  `signoff/pending` as `crossing_comparator`.
- **Trim DAC at ff_rc_high.** In one of the two draws the middle step (code 31 to 32) was
  1.14 mV against a mean step of 1.65 mV, and the half step 0.42 mV (0.37 of the middle step);
  the other draw gave 1.53 and 0.83 mV. High resistors with high capacitors give the ladder
  taps their slowest recovery (about 200 ns against a 250 ns cycle), so a tap that has not
  recovered from a code change when the bench reads its sixth cycle is the first suspect.
  At tt_r_high_c_low one draw gave a half step of 0.65 of the middle step. The DAC stays
  monotonic, and a search that ends on such a step still leaves under 0.72 mV. Listed as
  `crossing_trim`.
