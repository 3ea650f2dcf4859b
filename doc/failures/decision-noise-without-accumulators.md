# Decision noise that left out the accumulators

## Symptom
The calibration bench gave the model one comparator decision noise of 0.53 to 0.66 mV rms,
drawn afresh at every decision, so the 5-of-9 vote of each trim bit averaged all of it. The
noise deck tied every accumulator input of the summer to vcmo, so OTA1 to OTA3 and the
capacitors that they sample made no noise on w at all (design review R28).

## Cause
The accumulators keep their noise. Each cycle leaves a new noise charge on each summing node,
and the filter carries it to w over many cycles, so that part of w's noise is low-pass and
changes little over the 9 decisions of a vote. The summer itself keeps nothing from one
cycle to the next (CF4' takes away last sample's charge), so its own noise is white.

## Fix
`benches/blocks_noise.sp` now holds the whole filter in ph2 in every draw, with its own
mismatch and the extracted array and amplifiers. w's held noise now includes OTA1 and
OTA3 through C4c and C4d. A noiseless 0 V source in series with the switches that join Ca,
Cb2 and Cs to their summing nodes, and Cb1 (held in its ph1 position) to OTA2's, senses the
charge that each node keeps when its switches open (q1, q3 and q2). The estimate in
`tools/calibration.tcl` has two parts, each referred to w:

| Part | Term | From |
|---|---|---|
| White | kT/C on ph1 | as before, the capacitors that the summer samples on ph1 |
| White | w held in ph2 | `.noise` of w with the filter held in ph2 |
| White | preamplifier | as before, counted twice for its auto-zero |
| Low-pass | f1, s, f2 | each state's new charge a cycle, the deck's charge over its feedback capacitor and the kT/C of the capacitors that sample a level for it, carried to w by the state's response |

The responses come from the charge equations of `doc/model.md` with the draw's capacitors,
infinite gain and no input. A state's new charge shows on w from the next cycle, because the
noise on w at the instant the switches open is already in w's held noise. The response of s
is the largest: at DC a charge on OTA2 reaches w multiplied by CF2 / Cb1.

The model draws the white part at every decision as before and adds a first-order noise
state (`doc/model.md`) for the low-pass part. The filter's own correlation is not
first-order. It is 0.84 from one cycle to the next (`cmp_noise_lag1` at every corner) but
turns negative within a vote, because the second-order pair rings near the band edge, so a
pole at its first lag would overstate how little the vote averages. The pole is chosen instead so that
the mean of 9 consecutive decisions keeps the share of the variance that the filter's own
correlation leaves it. It came to 0.673 to 0.675 at the three corners, a correlation time
of 2.5 cycles.

The calibration bench (`signoff sim signoff/litaf.toml calibration --corner C --samples N -j 2`,
2026-12-23 from 08:59 to 09:02 UTC, eight draws at tt and four at the others, extracted
array and amplifiers with the other blocks as schematics) gave, in mV rms, and offset_after_mv
in mV:

| Corner | kT/C on ph1 | w held in ph2 | Preamplifier | White | f1 | s | f2 | Low-pass | Total | Pole | Worst offset after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.388 | 0.304 to 0.338 | 0.221 to 0.232 | 0.540 to 0.564 | 0.089 | 0.189 to 0.191 | 0.169 to 0.173 | 0.269 to 0.272 | 0.603 to 0.626 | 0.673 to 0.675 | 1.314 |
| ss_cold | 0.342 | 0.284 to 0.292 | 0.329 to 0.354 | 0.556 to 0.568 | 0.078 | 0.166 to 0.167 | 0.149 to 0.150 | 0.236 to 0.237 | 0.604 to 0.615 | 0.674 | 1.547 |
| ff_hot | 0.447 | 0.404 to 0.412 | 0.244 to 0.246 | 0.650 to 0.655 | 0.101 | 0.216 | 0.195 | 0.308 | 0.719 to 0.724 | 0.673 to 0.674 | 0.856 |

The low-pass part is larger than the in-band noise of the `noise` bench (0.162 mV at tt,
`signoff sim signoff/litaf.toml noise --corner tt`, 2026-12-23 08:31 UTC, extracted array and
amplifiers), which counts only Ca's and Cb2's kT/C and the held noise, in a tenth of the
band. The low-pass part also carries Cs's and Cb1's kT/C and the charge that each transfer
leaves, each through its own state's response.

Three of the 16 draws (tt draws 2 and 3, ss_cold draw 2) end further out than with the white
part alone: 1.314, 0.948 and 1.547 mV against 0.211, 0.577 and 0.142 mV, from the same runs'
`calibrate.vvp` with `+cmp_noise_lowpass_mv=0`. Drawing the total of each draw as white noise
gives the same offsets as the white part alone in all 16, so it is the correlation, and not
the larger rms, that defeats the vote.

The noise deck takes 5.3 s alone on one thread at tt against 2.0 s for the deck it replaces
(the same draw, one after the other on this machine with the other jobs running). Each of
the three extracted `ota` instances takes about 0.44 s to expand with its mismatch, and
each operating point ends in gmin stepping. Taking kT from the temperature of a bench
resistor in place of a sixth `.noise` run over a 1 pF reference saves one operating point
of the whole filter: 4.6 to 4.8 against 5.3 to 5.4 s at tt, 4.1 against 4.3 s at ss_cold and 4.2 against
5.1 s at ff_hot (user time, draw 1 of each corner, 09:23 to 09:26 with other jobs running),
with every other figure unchanged and kT exact where the reference read 0.2 % low.

Left out: the noise that C4a and C4b sample from f1 and f2 in ph1 and that Cb1 samples from
f2 in ph2, and the latch's own noise. OTA2 drives Cs at its ph1 noise gain in the deck,
a little above the one it holds s at in ph2, so q3 reads slightly high.
