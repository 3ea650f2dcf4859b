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
| clk | in | 4 MHz clock whose rising edge lies inside ph2 (ph2 itself in the benches) |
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
decision, so through ph2, when the sequencer samples it.

## Key parameters

Transistor figures are from the whole filter on transistors (schematic blocks with
estimated wire loads) with the coefficient array extracted from its layout, capacitance only,
in the same run ("extracted array"). Model figures are from the real-number model
(`model/litaf_model.sv`) with the extracted array's capacitors and the amplifiers, comparator
and trim DAC simulated at that corner. Min and max are over the three corners: tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C).

Runs:
- corner runs: `signoff sim signoff/litaf.toml BENCH --corner C`, 2026-12-22 between 18:10
  and 18:40; tone runs: the passband, edge and stop benches again at each corner between
  22:01 and 22:10, which gave the same figures (the response plot's points);
- model runs: `signoff sim signoff/litaf.toml model --corner C`, 2026-12-22 about 22:15;
- calibration runs: `signoff sim signoff/litaf.toml calibration --corner C --samples 200`,
  2026-12-22 between 22:36 and 23:00, 200 seeded mismatch draws at each corner;
- power-up runs: `make powerup` at tt, 2026-12-22 at 21:48, and the same deck at ss_cold at
  22:41 (`doc/powerup.md`);
- flow run: `signoff sim signoff/litaf.toml flow`, 2026-12-22 about 21:25;
- latch clock runs: the `trim` and `comparator` benches at each corner with `--samples 2`,
  2026-12-23 between 02:39 and 04:11, after the latch was clocked once a cycle (its two
  added gates give every mismatch draw anew), both at reltol 1e-4.

| Parameter | Min | Typ | Max | Unit | Limit | Run, view |
|---|---|---|---|---|---|---|
| Gain at 100 kHz, 1 Vpp | -0.313 | -0.309 | -0.304 | dB | -0.5 to 0.5 | tone runs, extracted array |
| Gain at 200 kHz | -0.173 | -0.168 | -0.158 | dB | -0.5 to 0.5 | tone runs, extracted array |
| Attenuation at 600 kHz | 40.49 | 40.64 | 40.70 | dB | at least 37 | tone runs, extracted array |
| Passband ripple, DC to 200 kHz | 0.2761 | 0.2761 | 0.2762 | dB | at most 0.5 | model runs |
| Least attenuation, 600 kHz to 2 MHz | 40.963 | 40.967 | 40.983 | dB | at least 37 (40 stretch) | model runs |
| Model minus transistors at 200 kHz | 0.000003 | 0.00044 | 0.0079 | dB | at most 0.2 | edge bench, model and extracted array |
| THD, 1 Vpp at 100 kHz | -84.2 | -84.0 | -79.2 | dB | at most -60 | tone runs, extracted array |
| Supply power | 0.853 | 0.958 | 1.096 | mW | at most 1.5 at tt | tone runs, extracted array |
| In-band SNR against 1 Vpp, estimate | 65.3 | 66.8 | 68.0 | dB | stretch, no limit | corner runs, noise, extracted array |
| Phase margin, differential, worst of 8 loops | 72.6 | 76.0 | 80.5 | deg | at least 60 | corner runs, stability, extracted array |
| Phase margin, common mode, worst of 8 loops | 88.3 | 89.9 | 90.1 | deg | at least 45 | corner runs, stability, extracted array |
| Start-up after a 10 us supply ramp, 20 mV band | 6 | 8 | 8 | cycles | at most 100 | corner runs, startup, extracted array |
| Output offset before calibration, worst of 200 draws | 17.75 | 17.84 | 19.10 | mV | inside the trim range (stretch row 47) | calibration runs, model |
| Output offset before calibration, sigma of 200 draws | 6.78 | 6.94 | 7.33 | mV | | calibration runs, model |
| Output offset after calibration, worst of 200 draws | 1.13 | 1.45 | 1.45 | mV | at most 3 | calibration runs, model with the RTL |
| Calibration time, every draw | 328 | 328 | 328 | cycles | at most 512 | calibration runs, model with the RTL |
| Offset left by a power-up calibration on transistors, 328 cycles | -0.64 | +0.70 | | mV | at most 3 | power-up runs at ss_cold and tt, extracted array with the RTL |
| Trim step, mean of codes 0 to 63 | 1.36 | 1.49 | 1.62 | mV | 1.5 at 1.8 V | latch clock runs, trim, extracted array |
| Trim range | +-42.7 | +-47.0 | +-51.0 | mV | +-47 at 1.8 V | latch clock runs, trim, extracted array |
| Comparator input offset, sigma of 64 pairs | 0.149 | 0.161 | 0.221 | mV | at most 0.3 (plan) | latch clock runs, comparator, schematic |
| OTA DC gain over +-0.26 V a side | 68.6 | 70.2 | 70.2 | dB | at least 60 (plan) | ota runs of 2026-12-23, ota, extracted OTA |
| Sequencer setup and hold slack, slow and fast, 5 % derate | | 46.3 / 0.233 | | ns | at least 0 | flow run, sky130hd, routed |

The power and trim rows run from ss_cold to ff_hot as the supply does. The model's ripple
is within 0.002 dB of the ideal unit counts' 0.275 dB and its stopband floor 0.12 dB above
their 40.85 dB, because the extracted ratios err by at most 0.037 % and the OTAs give 1900 to
2400 V/V.

![Magnitude response](response.png)

The curves are the model at each corner from DC to 2 MHz, and the points are the
transistors with the extracted array at 100, 200 and 600 kHz (tone and model runs above).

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

Over 200 seeded mismatch draws at each corner (calibration runs), the output offset before
calibration has a sigma of 6.8 to 7.3 mV and reaches 19.1 mV at worst (ss_cold), well
inside the +-42.5 mV range at 1.62 V. After calibration every draw ends within 1.45 mV (tt),
1.13 mV (ss_cold) and 1.23 mV (ff_hot), and every draw takes 328 cycles. Each draw's
amplifier offsets and gains, comparator trip point and trim steps come from transistor runs
of that draw with the extracted array, and the model with the sequencer's RTL then runs the
power-up calibration from a random start-up state. Those runs took the comparator's decision
noise as a stated 0.6 mV rms a decision, and it is why some draws end beyond half a step.
Each draw now estimates it from `.noise` at its corner instead (the kT/C that the summer
samples, w's noise held in ph2 and the preamplifier's), 0.55 to 0.56 mV at tt, 0.56 to 0.57 mV
at ss_cold and 0.65 mV at ff_hot (`doc/failures/comparator-decision-noise-stated.md`); the
200-draw figures above predate it. The whole circuit on transistors with the RTL (power-up runs at tt and ss_cold,
`doc/powerup.md`) reached done at cycle 328 with +0.70 and -0.64 mV left.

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

![Capacitor array](caparray.png)

The coefficient array has 220 units of 5 x 5 um (81 a side and a ring of 58 dummies) in
common centroid, with the n half mirroring the p half, drawn by the kit's Magic generator
(`layout/caparray.tcl`). Every virtual-ground wire runs on metal 4 over a metal 3 vss plane.
The worst extracted coefficient ratio error is 0.037 % against 0.2 %
(`signoff run signoff/caparray.toml`). The other blocks are schematic with estimated wire
loads.

## Open items

`signoff/pending` lists what is not met. At the crossings of the ranges, outside the sign-off
corners (`doc/crossings.md`), the OTA gain at fast, hot and 1.62 V is 56.5 to 57.7 dB against
the plan's 60 dB floor (the filter's rows still hold there). The OTA gain at tt is 65 dB
against the 70 dB aimed at, and the bias draws 42 uA against a 30 uA budget. The 200-draw
calibration runs predate the latch clock and the decision noise estimate, and one draw of
the calibration bench now takes about 14 s on one thread against a budget of 10 s.
