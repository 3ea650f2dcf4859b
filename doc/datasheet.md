# Litaf datasheet

Litaf is a third-order elliptic switched-capacitor low-pass filter for the SKY130 process. It
runs from a 4 MHz two-phase clock, passes 200 kHz with 0.28 dB ripple, attenuates by more
than 40 dB from 600 kHz to 2 MHz, and sits between a plain RC prefilter and a 1 MS/s ADC on a
mixed-signal chip. At power-up a comparator, a 6-bit capacitor trim DAC and the sequencer
`litaf_cal` null its differential output offset to within half a trim step while the input
is shorted to common mode. The analog core runs from 1.62 to 1.98 V and from -40 to 125 C.

The filter is the half sum of a first-order and a second-order all-pass branch. Each pole is
moved by z' = 1 - z, so each section is an accumulator with a small coefficient (a = 5/17,
b2 = 4/16, b1 = (9/16)(3/11)), which keeps the response insensitive to capacitor ratio
errors at a clock 20 times the band. Three fully differential folded-cascode OTAs hold the
poles and a fourth adds the branches. The summer is never reset, so its output is held from
the fall of ph2 through ph1, when the ADC samples it.

## Block diagram

```
             ph1 ph2 ph1e ph2e cal                      trim[5:0] half  <-- litaf_cal
                     |                                      |                 ^
                  clkdrv (phases and complements)        trimdac (ph2)        | cmp
                                                            |                 |
 inp/inn -+-[Ca 5]---> OTA1 (CF1 17) --f1--[2 + 2]---+      v                 |
          |                                           +--> OTA4 summer (CF4 4, CF4' 4) --> outp/outn
          +-[Cb2 4]--> OTA3 (CF3 16) --f2--[2 + 2]---+                        |
                        ^                  |                                   +--> preamp --> latch --> cmp
                        |               [Cb1 3]
                        +--[Cs 9]-- s -- OTA2 (CF2 11)

 iref --> bias: vbn vcn vbp vcp, vcmr, and from a poly ladder vcmo vcmi vtrh vtrl
```

Capacitor counts are 53 fF units (5 x 5 um cap_mim_m3_1) per side, all drawn in one common-
centroid array with dummies (below). `litaf_cal` is synthesisable SystemVerilog for the
chip's digital domain; the analog IP takes its outputs on pins.

## Pins

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply |
| inp, inn | in | analog | differential input from the prefilter, common mode VDD/2 |
| outp, outn | out | analog | differential output, held from the fall of ph2 through ph1, common mode VDD/2 |
| iref | in | 10 uA | reference current sunk into the IP |
| ph1, ph2, ph1e, ph2e | in | 4 MHz | non-overlapping phases; the early phases fall 3 ns before ph1 and ph2 |
| cal | in | static | calibration: the input plates take VCMO and the comparator is powered |
| trim5 to trim0 | in | static | trim code, binary offset: the output moves by (code - 31.5) steps |
| half | in | static | adds half a trim step, during the calibration search only |
| cmp | out | clocked | comparator decision, high when outp is above outn; valid through ph2 |

The sequencer `litaf_cal` (`rtl/litaf_cal.sv`):

| Port | Direction | Description |
|---|---|---|
| clk | in | 4 MHz clock: ph2 itself, whose rise samples cmp |
| rst_n | in | asynchronous reset, active low; trim 31, half 0, done 0 |
| cal | in | calibration request, the same signal as the IP's cal pin |
| cmp | in | the IP's cmp |
| trim[5:0], half | out | to the IP's pins |
| done | out | high once a calibration has completed |

## Timing

One cycle is 250 ns. ph1 is high for the first 116 ns and ph2 from 125 to 241 ns, with 1 ns
edges. ph1e and ph2e rise with ph1 and ph2 and fall 3 ns earlier. The input is sampled at
the fall of ph1e. OTA1, OTA3 and the summer settle on ph2 and OTA2 on ph1, so the output is
valid from the fall of ph2 through the following ph1, and the ADC and the comparator sample
it there. The comparator decides at the fall of ph1e and holds `cmp` until its next
decision, so through ph2. The sequencer samples it at the rise of ph2, and its SDC gives
`cmp` 6 ns of settling before that edge (`doc/sequencer.md`).

## Key parameters

Transistor figures are from the whole filter on transistors with the coefficient array, both
OTA cells and both CMFB cells extracted from their layouts (capacitance only) in the same run,
and the other blocks schematic with estimated wire loads ("extracted array and amplifiers").
Model figures are from the real-number model (`model/litaf_model.sv`) with the extracted
array's capacitors and the amplifiers, comparator, noise and trim DAC simulated at that
corner. Min and max are over the three corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
high R and C) and ff_hot (1.98 V, 125 C, low R and C).

Runs, all on 2026-12-23:
- sign-off run: `bash .ci/run` on a clean clone, started at 12:05 on commit 926eb29, which ran
  `signoff run` on `signoff/caparray.toml`, `signoff/amplifiers.toml` and
  `signoff/litaf.toml`, with 200 seeded mismatch draws at each corner for the calibration
  rows;
- block runs: `signoff sim signoff/litaf.toml comparator trim --corner C --samples 2`,
  08:51 to 09:09, on the present comparator, clock drivers and summer;
- power-up runs: `signoff sim benches/powerup/powerup.toml powerup --corner C` at tt and
  ss_cold, 10:13, on the present circuit (`doc/powerup.md`).

| Parameter | Min | Typ | Max | Unit | Limit | Run, view |
|---|---|---|---|---|---|---|
| Gain at 100 kHz, 1 Vpp | -0.302 | -0.299 | -0.294 | dB | -0.5 to 0.5 | sign-off run, passband, extracted array and amplifiers |
| Gain at 100 kHz, 5 mismatch draws at tt | -0.302 |  | -0.291 | dB | -0.5 to 0.5 | sign-off run, passband, extracted array and amplifiers |
| Gain at 200 kHz | -0.164 | -0.159 | -0.150 | dB | -0.5 to 0.5 | sign-off run, edge, extracted array and amplifiers |
| Attenuation at 600 kHz | 40.84 | 40.86 | 40.87 | dB | at least 37 | sign-off run, stop, extracted array and amplifiers |
| Passband ripple, DC to 200 kHz | 0.2759 | 0.2773 | 0.2776 | dB | at most 0.5 | sign-off run, model |
| Least attenuation, 600 kHz to 2 MHz | 40.807 | 40.811 | 40.829 | dB | at least 37 (stretch 40) | sign-off run, model |
| Model minus transistors at 200 kHz | 0.0009 | 0.0081 | 0.0081 | dB | at most 0.2 | sign-off run, edge, model and extracted array and amplifiers |
| Model minus transistors at 600 kHz | 0.0062 | 0.0205 | 0.0205 | dB | at most 0.05 (the project's row) | sign-off run, stop, model and extracted array and amplifiers |
| THD, 1 Vpp at 100 kHz | -78.9 | -78.6 | -75.2 | dB | at most -60 | sign-off run, passband, extracted array and amplifiers |
| Supply power at tt | 0.948 | 0.948 | 0.948 | mW | at most 1.5 | sign-off run, passband, extracted array and amplifiers |
| Phase margin, differential, worst of 8 loops | 65.4 | 67.6 | 73.0 | deg | at least 60 | sign-off run, stability, extracted array and amplifiers |
| Phase margin, common mode, worst of 8 loops | 87.7 | 89.6 | 89.9 | deg | at least 45 | sign-off run, stability, extracted array and amplifiers |
| Start-up after the 10 us ramp, 20 mV band | 7 | 10 | 10 | cycles | at most 100 | sign-off run, startup, extracted array and amplifiers |
| In-band SNR against 1 Vpp, estimate | 65.3 | 66.8 | 67.9 | dB | stretch, no limit | sign-off run, noise, extracted array and amplifiers |
| Output offset before calibration, worst of 200 draws | 14.61 | 14.61 | 14.96 | mV | at most 47 (stretch) | sign-off run, model |
| Output offset after calibration, worst of 200 draws | 1.36 | 1.36 | 1.53 | mV | at most 3 | sign-off run, model with the RTL |
| Calibration time, every draw | 328 |  | 328 | cycles | at most 512 | sign-off run, model with the RTL |
| OTA DC gain over +-0.26 V a side, both supplies | 62.98 | 67.55 to 71.31 | 72.38 | dB | at least 60 | sign-off run, amplifiers, extracted cell |
| CMFB output common mode off vcmo, `ota` stage, both supplies | 11.68 | 13.01 to 13.37 | 13.46 | mV | at most 20 | sign-off run, amplifiers, extracted cell |
| the same, `ota_sum` stage | 11.03 | 12.14 to 12.46 | 12.72 | mV | at most 20 | sign-off run, amplifiers, extracted cell |
| Power-up calibration on transistors, offset left | -0.648 | +0.691 | | mV | at most 3 | power-up runs at ss_cold and tt |
| Comparator input offset, sigma of 64 pairs | 0.146 | 0.153 to 0.167 | 0.229 | mV | at most 0.3 (plan) | block runs, comparator, schematic |
| Comparator wrong decisions at half a trim step or more | 0 | 0 | 0 | of 1408 | 0 | block runs, comparator, schematic |
| Trim step, mean of codes 0 to 63 | 1.356 | 1.491 | 1.621 | mV | 1.5 at 1.8 V | block runs, trim, extracted array |
| Trim range | +-42.7 | +-47.0 | +-51.0 | mV | +-47 at 1.8 V | block runs, trim, extracted array |

The trim rows run from ss_cold to ff_hot as the supply does, and the sign-off run measures
power at tt only. The model agrees with the transistors at 600 kHz within 0.021 dB at every corner
(`doc/failures/model-stopband-gap.md`).

![Magnitude response](response.png)

The curves are the model at each corner from DC to 2 MHz, and the points are the
transistors with the extracted array at 100, 200 and 600 kHz, from the model and tone runs
of 2026-12-22, before the OTAs were changed and drawn. The picture was not drawn again.

## Calibration

The chip holds `cal` high from power-up, so the input plates take VCMO and the comparator is
powered. `litaf_cal` counts from its own reset release:

| Cycles | What happens | trim | half |
|---|---|---|---|
| 1 to 256 | the filter starts (100 cycles for the common modes, 77 to settle a full-swing state, and margin) | 31 | 0 |
| 257 to 328 | six bits from the MSB down, 12 cycles each: 3 to settle, then 9 decisions under a 5-of-9 vote | trial code | 1 |
| 328 on | done high, the final code held | result | 0 |

The search runs over the complement of the code. It starts from 63, tries clearing each bit
with the half step on, and keeps the bit cleared when the vote is high. It ends on the least
code whose output plus half a step is at or above the trip point, so with the half step off
the output lies within half a step of it (0.68 mV at 1.62 V, 0.83 mV at 1.98 V). Offsets
beyond the range end on code 0 or 63 without wrapping. A calibration takes 328 cycles (82
us); `cal` may then be lowered, and `done` and the code stay. A new rise of `cal` runs a new
calibration with its own wait. If `cal` falls before the end, the last complete result (31
after reset) goes back on the pins. `doc/sequencer.md` has the states.

Over 200 seeded mismatch draws at each corner (sign-off run), the output offset before
calibration reaches 14.96 mV at worst, well inside the +-42.5 mV range at 1.62 V. After
calibration every draw ends within 1.53 mV, and every draw takes 328 cycles. Each draw's amplifier
offsets and gains, comparator trip point, trim steps and decision noise come from transistor
runs of that draw with the extracted array and amplifiers, and the model with the
sequencer's RTL then runs the power-up calibration from a random start-up state. The decision
noise is an estimate from `.noise`, since ngspice's devices are silent in a transient. It has
two parts, each referred to the output. The white part (the kT/C that the summer samples on
ph1, w's noise with the filter held in ph2, and the preamplifier) is drawn afresh at every
decision. The low-pass part is the accumulators' own noise, which the filter carries from
cycle to cycle, so it changes little over the 9 decisions of a vote. The model gives it a
first-order noise state whose pole keeps the variance of a vote's mean. In calibration runs of 8 draws at tt and 4 at the other corners (08:59 to 09:02) the white part was 0.54 to 0.66 mV rms and the low-pass part 0.24 to 0.31 mV rms. The whole
circuit on transistors with the RTL (power-up runs) reached done at cycle 328 on code 32
with +0.691 mV left at tt and on code 31 with -0.648 mV at ss_cold.

The picture below is from the 200-draw calibration runs of 2026-12-22, with the stated
decision noise of that stage, and was not drawn again.

![Offset before and after calibration](calibration.png)

## Design notes

- **Prefilter.** The bench drives each input through 1 kohm with 100 pF to ground, which
  keeps the sampled input free of alias at the clock. Gains are referenced to the IP's own
  input pins, so the prefilter's droop (0.1 dB at 200 kHz) is not in the figures.
- **Load.** Each output drives 1 pF, the ADC's sampling capacitor, and is valid during
  ph1. The comparator samples the same held output.
- **Common modes.** The input common mode must be VDD/2 (VCMO). The virtual grounds sit at
  VCMI (1.0 V at tt) from the ladder, and the outputs at VCMO, held by switched-capacitor
  common-mode feedback referenced to a replica of an OTA half.
- **Supply.** 1.62 to 1.98 V. The trim step follows the supply (1.35 to 1.65 mV), and so does
  the range (+-42.5 mV at 1.62 V).
- **Reference.** iref is 10 uA sunk into the IP from a bench reference. The IP has no
  self-biased loop, so it needs no start-up circuit.
- **Clocks.** Four non-overlapping phases at 4 MHz with real edges. Any clock gap must keep
  the early phases' 3 ns lead, because the input and the summer's capacitors are sampled
  at their fall (bottom-plate sampling).
- **Calibration input.** The IP shorts its own input plates to VCMO while `cal` is high, so
  the prefilter may keep driving during calibration.

## Layout

The coefficient array, both OTA cells and both CMFB cells are drawn in Magic from the kit's
device generators (`layout/`), and every bench simulates them extracted with capacitance
only. The clock drivers, switches, bias, trim DAC and comparator are still schematics with
estimated wire loads.

| Cell | Area (um2) | Extracted wiring (fF) | Matching |
|---|---|---|---|
| `caparray` | | | 220 units of 5 x 5 um in common centroid with a dummy ring, n half mirroring p half, virtual grounds on metal 4 over a vss plane; worst ratio error 0.037 % |
| `ota` | 11379 | 880 | input pair and top sources in two rows of opposite order, other groups interdigitated with end dummies, mirrored side trunks |
| `ota_sum` | 13886 | 1268 | as `ota`, twice the fingers, no load capacitors |
| `cmfb` | 939 | 96 | gates in mirrored columns, capacitors in one row from the axis out |
| `cmfb_sum` | 1304 | 112 | as `cmfb` |

The figures are from `signoff run signoff/caparray.toml` and `signoff run
signoff/amplifiers.toml` (2026-12-23, DRC in Magic and KLayout, LVS and extraction passed).

![Capacitor array](caparray.png)

![OTA](ota.png)

![CMFB](cmfb.png)

## Open items

`signoff/pending` lists what is not met. One calibration draw takes about 16.5 s alone on one
thread against a budget of 10 s with 8 at a time, and the sign-off run took 38 min 38 s on 8 cores and 261 CPU-minutes against 30 minutes and 200 CPU-minutes
(`doc/failures/calibration-draw-over-budget.md`). The bias draws 42 uA against a 30 uA
budget, and OTA4's input offset read 1.22 and 1.35 mV in two draws at tt against its 1 mV
sigma budget. The clock drivers, switches, bias, trim DAC and comparator are not drawn yet.
