# Recorded power-up calibration

The whole filter runs on transistors at tt (1.8 V, 27 C), with the coefficient array
extracted from its layout and the sequencer's RTL (`rtl/litaf_cal.sv`) in ngspice's d_cosim
on Icarus. The supply ramps from 0 to 1.8 V over 10 us with `cal` high and the input held at
the common mode through the prefilter. The power-on reset releases the sequencer at 12 us,
and the run goes on 20 cycles past the 328 that the search needs. `make powerup` runs it
(`benches/powerup/powerup.sp` in `benches/powerup/powerup.toml`), then the calibration bench
at tt without mismatch, which is the model's calibration of the same circuit. There is no
mismatch in either run, so both see the same draw: the nominal one.

The sequencer is clocked by the rising edge of ph2 through an ADC bridge, and drives
`trim5` to `trim0` and `half` through DAC bridges and 1 kohm. `tools/powerup.tcl` reads the
held output late in ph1 of every cycle, with the pins' levels, and prints the figures.

## Results

| Figure | Transistors | Model | Unit |
|---|---|---|---|
| Cycles from reset release to done | 328 | 328 | cycles |
| Final code | 32 | 31 | |
| Output offset before calibration (code 31, half off) | -0.736 | -0.383 | mV |
| Output offset after calibration (mean of 19 cycles after done) | +0.699 | -0.383 | mV |
| Run time, one thread | 8 min 53 s | 9 s | |

Transistors: `signoff sim benches/powerup/powerup.toml powerup --corner tt`, 2026-12-22 at
21:48, extracted array. Model: `signoff sim signoff/litaf.toml calibration --corner tt
--samples 0`, 2026-12-22 at 22:37, with the block runs of that bench (schematic amplifiers,
comparator and trim DAC, extracted array).

Both end within half a step of zero, as they must (|w| at most 0.75 mV), and well inside the
3 mV of the specification. They end on neighbouring codes because the nominal circuit sits
almost exactly on a decision: code 31 leaves -0.74 mV on the transistors, so with the half
step on the comparator sees +0.01 mV at the last bit, and the nine votes can go either way.

The model's offset before calibration is 0.35 mV less negative than the transistors'. The
model has no switch charge injection and no systematic offset beyond what the amplifier and
comparator decks print (their nominal offsets are below 0.03 mV), so it misses the
transistors' own systematic offset by that much. Its -0.383 mV at code 31 is the trim DAC's
middle-code error: the MSB step (47.65 mV) is 0.77 mV larger than the sum of the other five.

## At ss_cold

The same deck at ss_cold (1.62 V, -40 C, high R and C), `signoff sim
benches/powerup/powerup.toml powerup --corner ss_cold`, 2026-12-22 at 22:41, took 7 min 19 s
on one thread. It reached done at cycle 328 on code 31, with -0.638 mV before and after
calibration: code 31 already leaves the output within half a step (0.68 mV at 1.62 V), and
the search came back to it.

## Earlier run

The first run of the same deck let ngspice reduce the transient tolerance trtol to 1, as it
does by default when XSPICE devices are present. It took 16 min 17 s, over the 15 minute
budget of this run, and ended on code 31 with -0.723 mV before and -0.722 mV after, the
other side of the same knife-edge decision. `.option xtrtol=7` keeps the tolerance of the
other benches, halves the run time, and moved the offset before calibration by 0.013 mV.

## Latch clock since these runs

Both runs predate the latch clock of `clkdrv` that evaluates once a cycle
(`doc/failures/latch-evaluates-in-the-gap.md`), and the deck has not been run with it. It
still applies unchanged. The sequencer is clocked at the rise of ph2, and the decision it
samples there is made at the fall of ph1e in the same cycle, as before. What changed is that
`cmp` now holds that decision through the following ph1 instead of taking a random one in the
gap after ph2, which the deck never sampled, and that no decision in the gap kicks the
preamplifier's output plates. The held output that `tools/powerup.tcl` reads late in ph1
does not involve the comparator. The added gates change the circuit's netlist but not its
mismatch here, since the deck runs without mismatch. The ending code may still move between
31 and 32 at tt, where the nominal circuit sits within 0.01 mV of a decision.

