# Latch clocked twice a cycle

## Symptom
At the tt_r_low_c_high crossing, one comparator pair of 64 decided wrong at half a trim step
(0.75 mV), although no pair's offset exceeded 0.31 mV there (`make crossings`, two seeded
draws, schematic).

## Cause
Two things, only the second of which made the wrong decision.

The latch clock was NOR3(p1e, p2, calb). It is high from the fall of ph1e to the rise of ph2,
where the latch makes its decision, but also in the gap after ph2 (about 243 to 250 ns of
each cycle), because ph1e and ph2 are both low there too. The preamplifier has just been
auto-zeroed then, and its output plates have just been released, so the latch decided on
the auto-zero residual, `cmp` took that value through ph1, and the decision kicked the
floating plates. In the wrong pair (pair 18 of the second draw, old netlist) the gap
decision moved the latch inputs by 7.3 mV differential, 0.23 mV referred to the input. The
reset at the rise of ph1e took the kick back: before the next decision the latch input was
the preamplifier gain (31.75) times the input to within 0.01 mV.

The wrong decision itself came from the transient's tolerance. At cycle 13 (-0.75 mV in) the
latch inputs stood at -23.8 mV, yet the latch regenerated the other way, with its inputs
floating and kicked by its own input pair. The same draw on the same netlist at reltol 1e-4
decided all 33 levels right and in order, with the trip point at -0.31 mV. At the default
reltol of 1e-3 the pair's decisions also flipped back and forth between -0.5 and 0 mV.

## Fix
A set-reset flag in `clkdrv` (two NOR2 gates of the kit's devices) is set by ph1 and cleared
by ph2, and the latch clock is NOR3(p1e, flag cleared, calb). The latch now evaluates once a
cycle, from the fall of ph1e on the tracked output to the rise of ph2, and stays in reset
through the gap and the following ph1. Its reset still falls in ph2, while the preamplifier
outputs are clamped to vcmo, and its output latch holds `cmp` from one decision to the next.
A short comparator deck showed the clock high only between the fall of ph1e and about 1 ns
after the rise of ph2.

The `comparator` bench now runs at reltol 1e-4 and counts every decision at half a step or
more from its input's zero, 22 a pair and 704 a draw. With the new clock (`signoff sim
signoff/litaf.toml comparator --corner C --samples 2`, 2026-12-23 between 03:19 and 04:11,
schematic), no decision was wrong in 1408 at any corner or at the crossing:

| Corner | Offset sigma, 64 pairs (mV) | Largest offset (mV) | Least preamplifier gain | Wrong decisions |
|---|---|---|---|---|
| tt | 0.161 | 0.44 | 32.5 | 0 |
| ss_cold | 0.149 | 0.44 | 31.0 | 0 |
| ff_hot | 0.221 | 0.56 | 24.2 | 0 |
| tt_r_low_c_high | 0.161 | 0.44 | 30.9 | 0 |

At the default reltol, earlier the same night, the four runs had also made no wrong
decision, with 0.163, 0.149, 0.219 and 0.147 mV sigma. The two added gates come before the
comparator in every netlist, so these are new mismatch draws. With the new clock placed after
the pairs instead, which keeps the crossing's draws, the wrong pair decided right at
-0.75 mV at the default reltol.
