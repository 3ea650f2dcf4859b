# Litaf

Litaf is a third-order elliptic switched-capacitor low-pass filter for SKY130. It runs from a
4 MHz clock, passes 200 kHz, and band-limits the signal between a plain RC prefilter and a
1 MS/s ADC on a mixed-signal chip. A comparator and a 6-bit capacitor trim DAC null its output
offset at power-up while the input is shorted to common mode.

The filter is the half sum of a first-order and a second-order all-pass branch. Each pole is
moved by z' = 1 - z, so every section is an accumulator with a small coefficient
(a = 5/17, b2 = 4/16, b1 through 3/11 with the state scaled by 16/9). Three fully differential
folded-cascode OTAs hold the three poles, and a fourth adds the branches. The summer is never
reset: a second feedback capacitor takes away last sample's charge, so its virtual ground stays
put and its output is held from the fall of ph2 through ph1, when the ADC samples it.

Every part of the specification is built: the whole filter on transistors at the three
corners with the coefficient array, both OTA cells and both CMFB cells drawn in Magic
and extracted, a real-number SystemVerilog
model fed by block runs at each corner, the calibration sequencer `litaf_cal` in
SystemVerilog through the stock OpenROAD flow, the calibration over 200 mismatch draws at
each corner, and a recorded power-up calibration of the whole circuit on transistors. The
[datasheet](doc/datasheet.md) describes the IP for its users. `signoff/pending` lists what is
not met.

## Block diagram

```
             ph1 ph2 ph1e ph2e cal                      trim[5:0] half
                     |                                      |
                  clkdrv (phases and complements)        trimdac (ph2)
                                                            |
 inp/inn -+-[Ca 5]---> OTA1 (CF1 17) --f1--[2 + 2]---+      v
          |                                           +--> OTA4 summer (CF4 4, CF4' 4) --> outp/outn
          +-[Cb2 4]--> OTA3 (CF3 16) --f2--[2 + 2]---+                        |
                        ^                  |                                   +--> preamp --> latch --> cmp
                        |               [Cb1 3]
                        +--[Cs 9]-- s -- OTA2 (CF2 11)

 iref --> bias: vbn vcn vbp vcp, vcmr from a replica half-OTA, and from a poly ladder
          vcmo vcmi vtrh vtrl
```

Capacitor counts are 53 fF units per side, all in `caparray`. Each OTA has its own
switched-capacitor common-mode feedback cell (`cmfb`, `cmfb_sum`), referenced to vcmr, the
sink gate voltage at which a quarter-scale replica of an OTA half sits at vcmo, so the output
common mode follows the corners.

## Layout

Five cells are drawn by short Magic Tcl scripts under `layout/`, from the kit's own device
generators with straight wires, and every bench simulates them extracted (capacitance only)
in the same run: `caparray`, `ota`, `ota_sum`, `cmfb` and `cmfb_sum`. The other blocks are
still schematics with estimated wire loads.

The array is 220 units of 5 x 5 um cap_mim_m3_1 (81 a side and a ring of 58 dummies), in
common centroid, with the n half mirroring the p half. Every virtual-ground wire runs on
metal 4 over a metal 3 vss plane, between vss lines.

Both OTAs are built from single-finger transistors in rows, each row in its own tap ring
between dummies. Every row alternates the two sides' fingers, and the input pair and the top
sources take two rows in opposite order, so each pair shares its centroid. Side 1 nets run to
metal 3 trunks on the left and side 2 nets to the mirrored trunks on the right. In each row
a side net's track lies beside its mirror's, and the pair order swaps in the rows that even
out the stubs, so f1 and f2, outp and outn, inp and inn and s1 and s2 carry the same length
of metal 1 (f1 and f2 58.1 um each in `ota`). Extracted, f1 carries 90.27 fF and f2 90.70 fF,
outp 104.07 fF and outn 103.66 fF in `ota` (`signoff run signoff/amplifiers.toml`, 08:22).
`ota_sum` has twice the fingers of `ota` and no load capacitors.

In the CMFB cells each transmission gate stands in a column, its n half in a row inside a
substrate-tap ring and its p half in a row inside a well-tap ring, each row with its two clock
buses. The six MIM capacitors sit in one row on top, from the axis out Cs of bank a, Cs of
bank b and Cc, so the Cs bottom plates get the shortest wiring, and the n half mirrors the p
half.

`signoff/caparray.toml` and `signoff/amplifiers.toml` check each drawn cell (DRC in Magic and
KLayout, LVS, extraction) and hold one row on each cell alone, from its extracted view at
every corner and at both ends of the supply there (the table gives the worst of the two):

| Cell | Row | tt | ss_cold | ff_hot | Limit | Area (um2) |
|---|---|---|---|---|---|---|
| `caparray` | worst coefficient ratio error, wiring counted | 0.037 | | | at most 0.2 % | 63551 |
| `ota` | least DC gain over +-0.26 V a side | 67.6 | 69.6 | 63.0 | at least 60 dB | 11379 |
| `ota_sum` | least DC gain over +-0.26 V a side | 67.6 | 69.6 | 63.0 | at least 60 dB | 13886 |
| `cmfb` | output common mode of an `ota` stage it holds, off vcmo | 13.4 | 12.0 | 13.5 | at most 20 mV | 939 |
| `cmfb_sum` | the same for an `ota_sum` stage | 12.5 | 11.3 | 12.7 | at most 20 mV | 1304 |

The ratio row comes from the extracted netlist and needs no corner. Beside it the ratio
bench prints each ratio's error under a gradient of 1 % per 100 um in x and in y, from the
unit centres of the drawn cell: 0.000000 % for every ratio, since every group shares its
half's centroid. The rows are from the sign-off run below (`SIGNOFF PASS caparray` and
`SIGNOFF PASS amplifiers`), with the benches `tools/ratios.tcl`, `benches/ota_drawn.sp` and
`benches/cmfb.sp`. The extracted wiring adds 880 fF to `ota`, 1268 fF to `ota_sum`, 96 fF
to `cmfb` and 112 fF to `cmfb_sum`.

![caparray layout](doc/caparray.png)

![ota layout](doc/ota.png)

![cmfb layout](doc/cmfb.png)

## Results

Whole-filter figures are from the transistor netlists with `caparray`, `ota`, `ota_sum`,
`cmfb` and `cmfb_sum` extracted from their layouts (capacitance only) in the same run, and
every other block schematic with estimated wire loads ("extracted array and amplifiers").
Block figures name their own view. Model figures are from the real-number model with the
extracted array's capacitors and the blocks simulated at that corner. Min and max are over
the three sign-off corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and
ff_hot (1.98 V, 125 C, low R and C). The runs, all on 2026-12-23:

- "sign-off run": `bash .ci/run` on a clean clone with an empty HOME, started at 12:05 on
  commit 926eb29. It ran `signoff run` on the three configurations, ending `SIGNOFF PASS caparray`, `SIGNOFF PASS amplifiers` and `SIGNOFF PASS litaf` (21 of 21 rows, 3 of 3 faults caught; 274 tests passed), in 38 min 38 s on 8 cores and 261 CPU-minutes. Its
  calibration rows ran 200 seeded mismatch draws at each corner, each draw's blocks on
  transistors and then the model with the sequencer's RTL;
- "block runs": `signoff sim signoff/litaf.toml comparator trim --corner C --samples 2`
  between 08:51 and 09:09, with the latch flag set by ph1e and the mirrored OTA tracks
  (neither bench holds Cb2's switches, the only later circuit change);
- "power-up runs": `signoff sim benches/powerup/powerup.toml powerup --corner C` at tt and
  ss_cold, at 10:13 on commit 5aee5ba, the present circuit (`doc/powerup.md`).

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

The trim rows run from ss_cold to ff_hot as the supply does. The sign-off run measures power
at tt only. The model's agreement with the transistors at 600 kHz is the project's own row
(`model_stop_agreement`); the two terms that the model lacked before, Ca's coupling to the
summer's input plates and the two branches' sampling skew, are in
`doc/failures/model-stopband-gap.md`. The 1 MHz difference is printed beside it and has no
row. The crossings of the ranges are in `doc/crossings.md`, from the circuits before this
stage; `make crossings` was not run again.

The sign-off run's 38 min 38 s and 261 CPU-minutes (user plus system) miss the 30 minutes
and 200 CPU-minutes aimed at. The first clean-clone run of this stage (10:30, 39 min 42 s)
failed on two ff_hot draws whose trim steps the trim check caught, which are now read again
at reltol 1e-4. Most of the time is the 600 calibration draws. One draw takes about 16.5 s
alone on one thread at tt (trim deck 10.2 s, comparator 2.1 s, noise 3.2 s, OTA 0.8 s,
10:02), against a budget of 10 s with 8 at a time. Both budgets are listed in
`signoff/pending`, with the attempts in `doc/failures/calibration-draw-over-budget.md`.

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply |
| inp, inn | in | analog | differential input from the prefilter, common mode VDD/2 |
| outp, outn | out | analog | differential output, held from the fall of ph2 through ph1, common mode VDD/2 |
| iref | in | 10 uA | reference current sunk into the IP |
| ph1, ph2, ph1e, ph2e | in | 4 MHz | non-overlapping phases; the early phases fall 3 ns before ph1 and ph2 |
| cal | in | static | calibration: the input plates take VCMO, the comparator is powered |
| trim5 to trim0 | in | static | trim code, binary offset: the output moves (code - 31.5) steps |
| half | in | static | adds half a trim step, during the calibration search only |
| cmp | out | clocked | comparator decision, valid through ph2 (high when outp is above outn) |

## Using it

Two commands do everything on a fresh machine of this project's kind:

```
make          # the passband, edge and stop benches at typical, and a small response table
make check    # the tests, the drawn cells, `signoff run` on signoff/caparray.toml,
              # signoff/amplifiers.toml and signoff/litaf.toml, then the open items
```

`bash .ci/run` installs what the project uses (make, Tcl, tcllib and gnuplot from Debian) and
runs `make check`. The project also needs, already on the machine: the `signoff` command,
ngspice 45 with d_cosim, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and Yosys with
the OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. `signoff`
is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed
off. A row of signoff's own (a key with a colon) left in `signoff/pending` makes the run end
with `SIGNOFF OPEN`, as the project's own row on the model's agreement at 600 kHz does now;
`make check` prints the list after the verdicts.

While designing, run one bench at one corner:
`signoff sim signoff/litaf.toml passband --corner tt` (or `make bench BENCH=stability CORNER=ss_cold`),
after `make layout` has drawn the cells into `build/layout`. Other targets:

| Target | What it does |
|---|---|
| `make sequencer` | the sequencer's self-checking bench in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, into `build/flow` |
| `make blocks` | the block benches at tt with two mismatch draws |
| `make powerup` | the recorded power-up calibration at tt, or at POWERUP_CORNER, outside CI (about 8 minutes) |
| `make crossings` | the crossings of the ranges, outside CI (about half an hour on 8 cores) |
| `make plots` | the model, the tone benches and 200 calibration draws at each corner into `build/plots`, then `doc/response.png` and `doc/calibration.png` (`make plots-draw` draws from runs already there) |
| `make picture` | a picture of each drawn cell: `doc/caparray.png`, `doc/ota.png`, `doc/ota_sum.png`, `doc/cmfb.png`, `doc/cmfb_sum.png` |

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, with the reason for each size beside the device; `litaf.spice` only connects them |
| `rtl/` | the calibration sequencer `litaf_cal` in SystemVerilog |
| `model/` | the real-number model of the filter, its sweep, its calibration top and a DC check bench |
| `benches/` | plain ngspice decks: the whole-filter benches with their shared fixture, the block benches, the per-draw block decks (`blocks_*.sp`), the sequencer's testbench, the recorded power-up run, and `crossings/` |
| `flow/` | the sequencer's flow configuration, constraints and script |
| `layout/` | the Magic Tcl scripts that draw `caparray`, `ota`, `ota_sum`, `cmfb` and `cmfb_sum`, and the KLayout script of their pictures |
| `tools/` | the measurements and bench drivers (tone fit, phase margin, start-up settling, noise estimate, array ratios, comparator timing, deck runner, model, calibration, sequencer, power-up record, plots), the crossings table and the netlist generators |
| `tests/` | tcltest suites of the measurements, their input records in `cases/`, planted faults in `faults/` |
| `signoff/` | the filter's configuration with its locked limits, the configurations of the array and of the drawn amplifier cells, and the open items |
| `doc/` | the datasheet, the design review table, the model, sequencer and power-up notes, the crossings, the plots and one note per design failure in `failures/` |

`ip/caparray.spice` and `benches/stability_network.inc` are generated by `tools/gen_caparray.tcl`
and `tools/gen_stability.tcl`, and a test checks that they match.
