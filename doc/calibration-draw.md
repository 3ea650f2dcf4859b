# Calibration draw decks

Every draw of the `calibration` bench (`tools/calibration.tcl`) runs four decks on
transistors and then the model with the sequencer's RTL. The trim deck
(`benches/blocks_trim.sp`) clocks the summer with the extracted array, the extracted OTA4
(`ota_sum`) and its extracted CMFB (`cmfb_sum`), the trim DAC, `clkdrv` and `bias`, and
reads the held output at each code. The comparator deck (`benches/blocks_comparator.sp`)
clocks one preamplifier and latch pair and finds its trip point by successive approximation.
These two took 17 of the 19 s a draw needed on one thread, and this note describes where
that time went, what was cut, and the runs that show the figures did not move.

## Where the time goes

The table gives user plus system seconds of each deck alone on one thread, for draw 1 of
each corner, with the decks of commit 1d22052 and with the present ones, run one after the
other (09:12 to 09:14). A draw now takes 14 to 18 s alone, against the 5 s aimed at, so the
600 draws still miss the CI budget. The noise and OTA decks are unchanged.

| Deck | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Trim | 13.9 | 9.6 | 17.7 | 12.6 | 14.8 | 11.0 |
| Comparator | 3.2 | 2.0 | 3.2 | 2.0 | 3.3 | 2.0 |
| Noise | 1.4 | 1.4 | 1.6 | 1.6 | 1.7 | 1.7 |
| OTA | 1.0 | 1.0 | 2.0 | 2.0 | 1.6 | 1.6 |
| Draw | 19.5 | 14.0 | 24.5 | 18.2 | 21.4 | 16.3 |

A clocked cycle costs about the same number of time points whatever its length. Each of
the 16 corners of the four bench phases in a cycle is a breakpoint, after which ngspice
restarts the step at a tenth of the last one or of the gap to the next corner, and OTA4
then settles the charge of each switch edge. At reltol 1e-3 a cycle of the trim deck takes
110 to 140 points, and reading and expanding the netlist takes about 1 s before the first
one. The cost of the trim deck is therefore its number of cycles, which was 30.

Two effects of the circuit set how few cycles the trim deck can run.

The output common mode settles through the switched-capacitor CMFB by about 0.6 a cycle.
The deck's `.ic` puts the CMFB node at 0.4 of the supply, which is 25 mV above its settled
level at tt but 170 mV above it at ff_hot and 120 mV below it at ss_cold, so at those
corners the held output at code 0 drifts for about 9 cycles. The table gives the held
output at code 0 less its value after 16 cycles, in mV, for draw 1 of each corner.

| Cycle | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 | +0.0241 | +0.0819 | -0.1521 |
| 4 | +0.0030 | +0.0699 | -0.0791 |
| 6 | +0.0005 | +0.0241 | -0.0233 |
| 8 | +0.0001 | +0.0114 | -0.0066 |
| 10 | +0.0000 | -0.0012 | -0.0005 |

The summer also keeps 0.35 to 0.40 % of the last change in the next sample. At reltol 1e-4,
code 32 read one cycle after code 0 reads 0.169 mV short of its second cycle, and code 16
read after 32 reads 0.088 mV short. A code read one cycle after a change under 2 mV is
therefore good to under 10 uV, and one read after a change of 6 mV or more reads at least
20 uV short.

## Trim deck

The deck settles 10 cycles at code 0 and reads code 0 in the tenth. The first six cycles run
at reltol 1e-2 and trtol 50, where a cycle costs about 80 points, and the deck then sets
reltol 1e-3 and the default trtol with `option` and resumes. Nothing is read at the loose
tolerance. Four cycles after the change the held output at code 0 is within 2 uV of a run at
1e-3 throughout (ff_hot, draw 1). The codes then run h, 1 and 2 for one cycle each, where the
change from the code before is under 2 mV, and 4, 8, 16, 32 and 63 for two cycles each. Each
is read late in ph1 of its last cycle, so 23 cycles in all against 30.

The other ways tried are listed with the largest step difference against the reference
(1e-4, old deck) that they gave, at reltol 1e-3 unless named.

| Change | Result |
|---|---|
| Every code one cycle | bit 5 reads 0.084 mV short at 1e-4, full scale 0.186 mV |
| Code 4 one cycle as well | bit 2 reads 0.008 mV short at 1e-4, kept at two cycles |
| Settle of 4 cycles at 1e-3 | 0.086 mV at ff_hot, 0.069 mV at ss_cold |
| trtol 20 in the read cycles | 0.030 mV (ss_cold, draw 2), 16 to 36 % fewer iterations |
| trtol 50 in the read cycles | 0.027 mV (ff_hot, draw 1), held output offset by 0.06 mV |
| Maximum step 50 ns | 0.047 mV (tt, draw 1) |
| Bench clock edges of 3 ns | 0.034 mV (ff_hot, draw 1), 3 to 28 % fewer points |
| Every phase high at the start, no `.ic` | the trim switches load the ladder, which takes over 12 cycles to recover |
| CMFB node started at the replica level through `alterparam` and `reset` | settles in 4 cycles, but the second netlist read costs 0.5 s, so 8.9 against 9.4 s |
| `.option sparse` in place of KLU | 12.0 against 9.6 s |

## Comparator deck

The deck now settles one cycle, caps the step at 2 ns and searches at reltol 3e-4, where it
settled two cycles at 1 ns and 1e-4. The auto-zero of the first ph2 is complete, so one
settling cycle finds the same trip point as two. To see how far each setting moves the trip
point, we ran the same search with 14 decisions (0.2 uV resolution) in scratch decks. The
trip points are in uV.

| Draw | Reference (1 ns, 1e-4, two cycles) | Deck (2 ns, 3e-4, one cycle) | Other settings |
|---|---|---|---|
| tt 1 | -8.30 | -8.30 | reltol 1e-3: -6.74 |
| tt 2 | -298.93 | -299.12 | reltol 2e-4: last decision flips, figure -0.325 mV |
| ss_cold 1 | 12.99 | 11.23 | step 5 ns: 6.93, step 10 ns: 17.68 |
| ss_cold 2 | -306.93 | -305.96 | |
| ff_hot 1 | 16.70 | 16.70 | reltol 1e-3: 41.70 |

The printed figure is the middle of the last 50 uV interval, so the deck agrees with the
reference exactly unless a trip point lies within a few uV of an interval boundary. The
trip point of tt draw 2 lies 1.1 uV above -0.3 mV, and any change of numerics may move its
figure by 0.05 mV, as reltol 2e-4 did.

## Evidence

The fast decks are the committed ones. The reference runs the deck of commit 1d22052 (30
cycles) with `.option klu reltol=1e-4` for the trim DAC, and the comparator deck of that
commit unchanged (1 ns, 1e-4, two settling cycles). Both ran with signoff's start-up file on
each draw's own header and netlist, with `caparray`, `ota`, `ota_sum`, `cmfb` and
`cmfb_sum` extracted (capacitance only) and the other cells from their schematics. Draws 1 to
3 are seeds 1 to 3. Every trim step is within 0.020 mV of the reference (limit 0.03), the half
step within 0.019 mV, full scale within 0.032 mV, and every comparator offset is equal. The
times are user plus system seconds of each deck alone, one thread, on a machine that other
jobs kept at a load of 3 to 4 on its 8 cores.

### tt

| Figure (mV) | Draw 1 | Reference | Difference | Draw 2 | Reference | Difference | Draw 3 | Reference | Difference |
|---|---|---|---|---|---|---|---|---|---|
| `trim_step0_mv` | 1.5198 | 1.5209 | -0.0011 | 1.5278 | 1.5262 | +0.0016 | 1.5233 | 1.5233 | -0.0000 |
| `trim_step1_mv` | 3.0449 | 3.0506 | -0.0057 | 3.0502 | 3.0544 | -0.0042 | 3.0403 | 3.0438 | -0.0034 |
| `trim_step2_mv` | 6.0862 | 6.0882 | -0.0021 | 6.0964 | 6.0984 | -0.0020 | 6.0722 | 6.0728 | -0.0006 |
| `trim_step3_mv` | 12.1283 | 12.1279 | +0.0004 | 12.1348 | 12.1366 | -0.0018 | 12.1004 | 12.0896 | +0.0108 |
| `trim_step4_mv` | 24.0758 | 24.0734 | +0.0024 | 24.1039 | 24.1067 | -0.0028 | 24.0216 | 24.0156 | +0.0060 |
| `trim_step5_mv` | 47.6903 | 47.6736 | +0.0167 | 47.7723 | 47.7577 | +0.0146 | 47.5639 | 47.5505 | +0.0134 |
| `half_step_mv` | 0.7864 | 0.7855 | +0.0009 | 0.7883 | 0.7864 | +0.0020 | 0.7848 | 0.7846 | +0.0002 |
| `trim_full_scale_mv` | 93.9425 | 93.9106 | +0.0319 | 94.0687 | 94.0436 | +0.0251 | 93.6807 | 93.6632 | +0.0175 |
| `cmp_offset_mv` | -0.0250 | -0.0250 | +0.0000 | -0.2750 | -0.2750 | +0.0000 | -0.1750 | -0.1750 | +0.0000 |
| trim deck alone | 10.2 s | | | 10.0 s | | | 11.7 s | | |
| comparator deck alone | 2.4 s | | | 2.4 s | | | 2.1 s | | |
| noise deck alone | 1.5 s | | | 1.4 s | | | 1.4 s | | |
| OTA deck alone | 1.0 s | | | 1.0 s | | | 1.0 s | | |

### ss_cold

| Figure (mV) | Draw 1 | Reference | Difference | Draw 2 | Reference | Difference | Draw 3 | Reference | Difference |
|---|---|---|---|---|---|---|---|---|---|
| `trim_step0_mv` | 1.4094 | 1.4075 | +0.0019 | 1.4135 | 1.4120 | +0.0014 | 1.4123 | 1.4082 | +0.0041 |
| `trim_step1_mv` | 2.8155 | 2.8148 | +0.0007 | 2.8186 | 2.8172 | +0.0014 | 2.8126 | 2.8091 | +0.0035 |
| `trim_step2_mv` | 5.6113 | 5.6122 | -0.0010 | 5.6207 | 5.6217 | -0.0010 | 5.5951 | 5.5980 | -0.0029 |
| `trim_step3_mv` | 11.1546 | 11.1547 | -0.0001 | 11.1623 | 11.1591 | +0.0032 | 11.1149 | 11.1173 | -0.0024 |
| `trim_step4_mv` | 22.0447 | 22.0517 | -0.0070 | 22.0730 | 22.0762 | -0.0032 | 21.9940 | 21.9966 | -0.0026 |
| `trim_step5_mv` | 43.3384 | 43.3359 | +0.0025 | 43.4052 | 43.4028 | +0.0024 | 43.2187 | 43.2134 | +0.0053 |
| `half_step_mv` | 0.7311 | 0.7318 | -0.0006 | 0.7288 | 0.7303 | -0.0015 | 0.7299 | 0.7327 | -0.0028 |
| `trim_full_scale_mv` | 85.4173 | 85.4174 | -0.0001 | 85.5392 | 85.5276 | +0.0116 | 85.1922 | 85.1841 | +0.0081 |
| `cmp_offset_mv` | 0.0250 | 0.0250 | +0.0000 | -0.3250 | -0.3250 | +0.0000 | -0.2250 | -0.2250 | +0.0000 |
| trim deck alone | 14.2 s | | | 13.6 s | | | 13.8 s | | |
| comparator deck alone | 2.3 s | | | 2.1 s | | | 2.0 s | | |
| noise deck alone | 1.7 s | | | 1.4 s | | | 1.4 s | | |
| OTA deck alone | 2.1 s | | | 1.7 s | | | 1.8 s | | |

### ff_hot

| Figure (mV) | Draw 1 | Reference | Difference | Draw 2 | Reference | Difference | Draw 3 | Reference | Difference |
|---|---|---|---|---|---|---|---|---|---|
| `trim_step0_mv` | 1.6152 | 1.6352 | -0.0200 | 1.6331 | 1.6401 | -0.0070 | 1.6207 | 1.6358 | -0.0151 |
| `trim_step1_mv` | 3.2583 | 3.2771 | -0.0188 | 3.2695 | 3.2804 | -0.0109 | 3.2512 | 3.2701 | -0.0189 |
| `trim_step2_mv` | 6.5518 | 6.5527 | -0.0009 | 6.5618 | 6.5605 | +0.0013 | 6.5358 | 6.5348 | +0.0010 |
| `trim_step3_mv` | 13.0718 | 13.0779 | -0.0061 | 13.0797 | 13.0838 | -0.0041 | 13.0276 | 13.0353 | -0.0077 |
| `trim_step4_mv` | 26.0387 | 26.0369 | +0.0018 | 26.0682 | 26.0658 | +0.0024 | 25.9714 | 25.9730 | -0.0016 |
| `trim_step5_mv` | 51.7887 | 51.7857 | +0.0030 | 51.8713 | 51.8637 | +0.0076 | 51.6425 | 51.6408 | +0.0017 |
| `half_step_mv` | 0.8192 | 0.8382 | -0.0190 | 0.8313 | 0.8387 | -0.0074 | 0.8196 | 0.8364 | -0.0167 |
| `trim_full_scale_mv` | 101.9920 | 101.9750 | +0.0170 | 102.1170 | 102.1000 | +0.0170 | 101.6980 | 101.6940 | +0.0040 |
| `cmp_offset_mv` | 0.0250 | 0.0250 | +0.0000 | -0.3750 | -0.3750 | +0.0000 | -0.1750 | -0.1750 | +0.0000 |
| trim deck alone | 10.8 s | | | 12.9 s | | | 10.4 s | | |
| comparator deck alone | 2.0 s | | | 2.5 s | | | 2.0 s | | |
| noise deck alone | 1.9 s | | | 1.8 s | | | 1.8 s | | |
| OTA deck alone | 1.7 s | | | 1.6 s | | | 1.7 s | | |

## Trim check

`blocks::check_trim` fails a draw on any of the bands below. The measured ranges are from 60
draws of the fast decks, 20 at each corner. In 150 draws of the old deck at tt, draw 97 read
bit 0 at 1.714 mV and its next bit at 1.79 times it. That was the tolerance, as the fast deck
reads that draw's bit 0 at 1.540 mV and the reference at 1.542 mV, and the old check passed
it.

| Check | Band | Measured | Fails |
|---|---|---|---|
| Each step over twice the step below | 1 +- 3 % | 0.981 to 1.009 | a bit missing, halved, or bit 0 0.85 mV high |
| Half step over half of step 0 | 1 +- 10 % | 1.004 to 1.038 | a half step missing, halved or as large as bit 0 |
| Sum of the steps over full scale, less 1 | 0 to 1.6 % | 0.25 to 1.17 % | bits that add up to less than full scale, or to 1.6 % more |
| Every step and full scale | positive | | a dead bit, a full scale of swapped sign |

The half step is one unit swung over half the span of a bit, so it should be exactly half of
bit 0. It reads up to 4 % more, and the band of 10 % leaves at least 6 % on either side for
draws beyond these 60.

## Runs

| Run | Command | Time (UTC, 2026-12-23) |
|---|---|---|
| Draws' headers and netlists, tt | `signoff sim signoff/litaf.toml calibration --corner tt --out DIR`, stopped after 150 draws | 08:14 to 08:28 |
| Draws' headers and netlists, ss_cold and ff_hot | `signoff sim signoff/litaf.toml calibration --corner CORNER --samples 3 -j 3 --out DIR` | 08:27 to 08:30 |
| Reference decks, draws 1 to 3 at each corner | `ngspice -b` on each draw's header and netlist, two at a time | 08:37 to 08:40 |
| Fast decks, the same draws | `ngspice -b`, three at a time | 09:16 |
| Before and after, draw 1 at each corner, each deck alone | `ngspice -b`, one at a time | 09:12 to 09:14 |
| Fast decks, draws 1 to 3 at each corner, each deck alone | `ngspice -b`, one at a time | 09:24 to 09:27 |
| Calibration with the fast decks | `signoff sim signoff/litaf.toml calibration --corner CORNER --samples 20 -j 3` | 09:17 to 09:24 |

The 20-draw runs calibrated every draw to at most 1.31, 0.78 and 1.08 mV at tt, ss_cold and
ff_hot, in 328 cycles each.
