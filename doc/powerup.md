# Recorded power-up calibration

The whole filter runs on transistors, with the coefficient array, both OTA cells and both
CMFB cells extracted from their layouts and the sequencer's RTL (`rtl/litaf_cal.sv`) in
ngspice's d_cosim on Icarus. The supply ramps from 0 to the corner's supply over 10 us with
`cal` high and the input held at the common mode through the prefilter. The power-on reset
releases the sequencer at 12 us, and the run goes on 20 cycles past the 328 that the search
needs. `make powerup` runs it at tt, or at the corner that POWERUP_CORNER names
(`benches/powerup/powerup.sp` in `benches/powerup/powerup.toml`), then the calibration bench
at that corner without mismatch, which is the model's calibration of the same circuit.
There is no mismatch in either run, so both see the same draw: the nominal one.

The sequencer is clocked by the rising edge of ph2 through an ADC bridge, and drives
`trim5` to `trim0` and `half` through DAC bridges and 1 kohm. `tools/powerup.tcl` reads the
held output late in ph1 of every cycle, with the pins' levels, and prints the figures.

## Results

| Figure | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model | Unit |
|---|---|---|---|---|---|
| Cycles from reset release to done | 328 | 328 | 328 | 328 | cycles |
| Final code | 32 | 31 | 31 | 31 | |
| Output offset before calibration (code 31, half off) | -0.743 | -0.407 | -0.648 | -0.141 | mV |
| Output offset after calibration (mean of 19 cycles after done) | +0.691 | -0.407 | -0.648 | -0.141 | mV |
| Run time, one thread | 7 min 51 s | | 7 min 49 s | | |

Transistors: `signoff sim benches/powerup/powerup.toml powerup --corner C`, 2026-12-23 at
10:13, the two corners side by side, on commit 5aee5ba: the latch flag set by ph1e, the
drawn OTAs with mirrored tracks and CMFB cells, and Cb2's narrower switches. Model:
`signoff sim signoff/litaf.toml calibration --corner C --samples 0` right after each, with
the block runs of that bench (the per-draw decks without mismatch, extracted array and
amplifiers, the other blocks schematic) and the two-part decision noise.

Both corners end within half a step of zero (0.75 mV at 1.8 V, 0.68 mV at 1.62 V), well
inside the 3 mV of the specification. At tt the transistors end on code 32 and the model on
code 31, because the nominal circuit sits almost exactly on a decision: code 31 leaves
-0.74 mV on the transistors, so with the half step on the comparator sees about +0.01 mV at
the last bit, and the nine votes can go either way. At ss_cold code 31 already leaves the
output within half a step, and the search comes back to it.

The model's offset before calibration is 0.34 mV less negative than the transistors' at tt
and 0.51 mV at ss_cold. The model has no switch charge injection beyond what its block decks
print, so it misses that much of the transistors' systematic offset. The model's own offset
at code 31 is the trim DAC's middle-code error, the MSB step being larger than the sum of
the other five.

## Earlier runs

The runs of 2026-12-22 (schematic amplifiers, the latch flag not yet there) ended the same
way: code 32 with -0.736 and +0.699 mV at tt in 8 min 53 s, and code 31 with -0.638 mV at
ss_cold in 7 min 19 s. The first run of the deck let ngspice reduce the transient tolerance
trtol to 1, as it does by default when XSPICE devices are present. It took 16 min 17 s and
ended on code 31, the other side of the same decision. `.option xtrtol=7` keeps the
tolerance of the other benches and halved the run time.
