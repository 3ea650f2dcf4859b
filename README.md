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
corners with the coefficient array drawn in Magic and extracted, a real-number SystemVerilog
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

The array is 220 units of 5 x 5 um cap_mim_m3_1 from the kit's Magic generator (81 a side
and a ring of 58 dummies), in common centroid, with the n half mirroring the p half. Every
virtual-ground wire runs on metal 4 over a metal 3 vss plane, between vss lines.

![caparray layout](doc/caparray.png)

Both OTAs are drawn from the kit's single-finger transistors in rows, each row in its own tap
ring between dummies. Every row alternates the two sides' fingers, and the input pair and the
top sources take two rows in opposite order, so each pair shares its centroid. Side 1 nets run
to metal 3 trunks on the left and side 2 nets to the mirrored trunks on the right, so the fold
nodes and outputs of both sides have the same length and neighbours. `ota_sum` has twice the
fingers of `ota` and no load capacitors. `signoff/amplifiers.toml` checks both (DRC in Magic
and KLayout, LVS, and the least DC gain of each extracted cell over +-0.26 V a side).

![ota layout](doc/ota.png)

The two CMFB cells are drawn the same way (`layout/cmfb.tcl` and `layout/cmfb_sum.tcl`, both on
`layout/cmfb_cell.tcl`). Each transmission gate stands in a column, with its n half in a row
inside a substrate-tap ring at the bottom and its p half in a row inside a well-tap ring above,
and each row has its two clock buses inside its ring. The channel between the rows holds one
metal 3 track a net, crossed by the gates' straps on metal 2. The six MIM capacitors sit in one
row on top, from the axis out Cs of bank a, Cs of bank b and Cc, so the Cs bottom plates (am,
bm) get the shortest wiring. Their stray capacitance enlarges the output common-mode error by
its ratio to Cs (a 10 mV error with 10 % stray reads 11 mV), while stray on cmc leaves it
unchanged. The n half (an, bn, outn) is the mirror image of the p half.
`signoff/amplifiers.toml` checks both cells and their own bench, `benches/cmfb.sp`. There an
`ota` and an `ota_sum` stage, each held only by its extracted CMFB clocked at 4 MHz through
`clkdrv`, start with Cc about vcmr off its charge, and the output common mode is read against
vcmo at the end of each phase.

| Parameter | `cmfb` tt / ss_cold / ff_hot | `cmfb_sum` tt / ss_cold / ff_hot | Unit | Limit |
|---|---|---|---|---|
| Output common mode less vcmo, worst of cycles 51 to 60 | -11.7 / -9.0 / -13.1 | -11.0 / -8.4 / -13.0 | mV | at most 20 in magnitude |
| Same, from the schematic | -10.0 / -7.9 / -10.7 | -10.1 / -7.8 / -12.1 | mV | |
| Cycles until within 20 mV | 5 / 5 / 5 | 5 / 5 / 5 | cycles | |
| Area | 939 | 1304 | um2 | |
| Extracted wiring capacitance | 96.3 | 111.9 | fF | |

These are from `signoff run signoff/amplifiers.toml` on 2026-12-23 at 02:15 (`SIGNOFF PASS
amplifiers`: DRC in Magic and KLayout, LVS, extraction and both rows) and, for the schematic,
from `signoff sim signoff/amplifiers.toml cmfb --corner C --schematic` at 02:18. The stray
capacitance on am and bm makes the drawn cells 1 to 2 mV worse. The whole filter was run again
with both cells extracted, every other block as in the table below
(`signoff sim signoff/litaf.toml stability --corner C` and `... startup --corner C`, between
01:58 and 02:25):

| Parameter | tt | ss_cold | ff_hot | Unit | Schematic cells: min, tt, max |
|---|---|---|---|---|---|
| Phase margin, common mode, worst of 8 loops | 89.9 | 88.5 | 90.1 | deg | 88.3, 89.9, 90.1 |
| Phase margin, differential, worst of 8 loops | 76.1 | 80.7 | 72.7 | deg | 72.6, 76.0, 80.5 |
| Start-up after the 10 us ramp, 20 mV band | 9 | 6 | 7 | cycles | 6, 8, 8 |
| Output common modes less vcmo, end of the record | -11.5 to -8.3 | -9.8 to -7.3 | -7.7 to -2.5 | mV | |

![cmfb layout](doc/cmfb.png)

## Results

Every whole-filter figure is from the transistor schematic with the coefficient array
extracted from its layout (capacitance only) in the same run ("extracted array"); the other
blocks carry estimated wire loads. Block figures are schematic. Model figures are from the
real-number model with the extracted array's capacitors and the blocks simulated at that
corner. Min and max are over the three sign-off corners: tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C). The runs, on 2026-12-22 unless
stated:

- "corner runs": `signoff sim signoff/litaf.toml BENCH --corner C` between 18:10 and 18:40,
  block benches with two seeded mismatch draws (`--samples 2`), each with many instances. The
  circuits have not changed since, but for the latch clock in `clkdrv` (two NOR gates more,
  2026-12-23), which the whole-filter benches have not been run with; the passband, edge and
  stop benches, run again between 22:01 and 22:10 for the response plot, gave the same
  figures;
- "latch clock runs": the `trim` bench at each corner with `--samples 2`, 2026-12-23 between
  02:39 and 02:45, and the `comparator` bench between 03:19 and 04:11, with the latch clocked
  once a cycle and both benches at reltol 1e-4. The two added gates come before the blocks in every netlist, so
  every mismatch draw differs from the corner runs';
- "model runs": `signoff sim signoff/litaf.toml model --corner C`, about 22:15;
- "calibration runs": `signoff sim signoff/litaf.toml calibration --corner C --samples 200`,
  between 22:36 and 23:00, 200 seeded mismatch draws at each corner, each draw's blocks on
  transistors and then the model with the sequencer's RTL;
- "power-up runs": `make powerup` at tt, 21:48, and the same deck at ss_cold, 22:41
  (`doc/powerup.md`);
- "sequencer and flow runs": `signoff sim signoff/litaf.toml sequencer` and `... flow`, about
  21:25;
- "sign-off run": `signoff run` inside `bash .ci/run` on a clean clone, started at 23:29
  (`SIGNOFF PASS caparray` and `SIGNOFF PASS litaf`, 20 of 20 rows and the 3 planted faults
  of litaf, 200 tests passed, 21 min 21 s on 8 cores). Every row figure it printed equals the
  runs above, and its five mismatch draws of the passband bench equal those of the
  previous stage's sign-off run (19:51).

| Parameter | Min | Typ | Max | Unit | Limit | Run, view |
|---|---|---|---|---|---|---|
| Gain at 100 kHz, 1 Vpp | -0.313 | -0.309 | -0.304 | dB | -0.5 to 0.5 | corner runs, passband, extracted array |
| Gain at 100 kHz, 5 mismatch draws at tt | -0.314 | | -0.304 | dB | -0.5 to 0.5 | sign-off run, passband, extracted array |
| Gain at 200 kHz | -0.173 | -0.168 | -0.158 | dB | -0.5 to 0.5 | corner runs, edge, extracted array |
| Attenuation at 600 kHz | 40.49 | 40.64 | 40.70 | dB | at least 37 | corner runs, stop, extracted array |
| Passband ripple, DC to 200 kHz | 0.2761 | 0.2761 | 0.2762 | dB | at most 0.5 | model runs |
| Least attenuation, 600 kHz to 2 MHz | 40.963 | 40.967 | 40.983 | dB | at least 37 (stretch 40) | model runs |
| Model minus transistors at 200 kHz | 0.000003 | 0.00044 | 0.0079 | dB | at most 0.2 | tone runs, edge, model and extracted array |
| THD, 1 Vpp at 100 kHz | -84.2 | -84.0 | -79.2 | dB | at most -60 | corner runs, passband, extracted array |
| Supply power | 0.853 | 0.958 | 1.096 | mW | at most 1.5 at tt | corner runs, passband, extracted array |
| Phase margin, differential, worst of 8 loops | 72.6 | 76.0 | 80.5 | deg | at least 60 | corner runs, stability, extracted array |
| Phase margin, common mode, worst of 8 loops | 88.3 | 89.9 | 90.1 | deg | at least 45 | corner runs, stability, extracted array |
| Start-up after the 10 us ramp, 20 mV band | 6 | 8 | 8 | cycles | at most 100 | corner runs, startup, extracted array |
| In-band SNR against 1 Vpp, estimate | 65.3 | 66.8 | 68.0 | dB | stretch, no limit | corner runs, noise, extracted array |
| Whole-filter trim step at tt, codes 0 to 63 | | 1.484 | | mV | 1.5 at 1.8 V | corner run, trim_step, extracted array |
| Output offset before calibration, 10 draws at tt | -11.3 | 6.3 sigma | +7.6 | mV | trim range | `signoff sim ... offset --corner tt --samples 10`, extracted array |
| Output offset before calibration, worst of 200 draws | 17.75 | 17.84 | 19.10 | mV | at most 47 (stretch) | calibration runs, model |
| Output offset after calibration, worst of 200 draws | 1.13 | 1.45 | 1.45 | mV | at most 3 | calibration runs, model with the RTL |
| Calibration time, every draw | 328 | 328 | 328 | cycles | at most 512 | calibration runs, model with the RTL |
| Power-up calibration on transistors, offset left | -0.64 | +0.70 | | mV | at most 3 | power-up runs at ss_cold and tt, extracted array |
| Sequencer bench: failures, unknown outputs after reset | | 0, 0 | | | 0 | sequencer run, RTL in Icarus |
| Sequencer flow: violations, setup and hold slack | | 0, 46.3, 0.233 | | -, ns, ns | 0, at least 0 | flow run, sky130hd, slow and fast with 5 % derate |
| Worst coefficient ratio error | | 0.037 | | % | at most 0.2 | `signoff run signoff/caparray.toml`, extracted |
| OTA DC gain over +-0.26 V a side, `ota` | 68.6 | 70.2 | 70.2 | dB | at least 60 | ota runs of 2026-12-23, ota, extracted OTA (`doc/failures/ota-gain-below-aim.md`) |
| OTA DC gain over +-0.26 V a side, `ota_sum` | 68.6 | 70.2 | 70.2 | dB | at least 60 | ota runs of 2026-12-23, ota, extracted OTA |
| OTA input offset, `ota` / `ota_sum`, sigma | 1.92 / 1.55 | 2.0 / 1.6 | 2.16 / 1.73 | mV | | corner runs, ota, schematic |
| Comparator input offset, sigma of 64 pairs | 0.149 | 0.161 | 0.221 | mV | at most 0.3 (plan) | latch clock runs, comparator, schematic |
| Comparator wrong decisions at +-0.75 mV or more | 0 | 0 | 0 | of 1408 | 0 | latch clock runs, comparator, schematic |
| Trim step, mean of codes 0 to 63 | 1.36 | 1.49 | 1.62 | mV | 1.5 at 1.8 V | latch clock runs, trim, extracted array |
| Trim step, codes 31 to 32 | 1.22 | 1.41 | 1.57 | mV | | latch clock runs, trim, extracted array |
| Half step over the middle step | 0.51 | 0.52 | 0.55 | | 0.5 | latch clock runs, trim, extracted array |
| Trim range | +-42.7 | +-47.0 | +-51.0 | mV | +-47 at 1.8 V | latch clock runs, trim, extracted array |

The power and trim rows run from ss_cold to ff_hot as the supply does. The middle trim step is a few percent short of the
mean because the ladder taps' load changes with the code (`doc/failures/trim-mid-step-compression.md`).
The first stage's comparator figure (a correct decision at +-0.72 mV) came from a run
without mismatch; the comparator figures above are over 64 pairs with mismatch at each
corner, and every pair's 22 decisions at half a step or more from its input's zero. The
crossings of the ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, and skewed
passives) are in `doc/crossings.md`: the filter's rows held at all six, and one block figure
that missed there is listed in `signoff/pending` (the OTA gain at ff_hot_lv). A wrong
comparator decision and a short trim step found there were mended. The calibration runs
predate the latch clock, the 30-cycle trim deck and the decision noise estimate (0.55 to
0.65 mV rms over the corners, `doc/failures/comparator-decision-noise-stated.md`), which
they took as a stated 0.6 mV.

One passband run (161 cycles) at tt takes 91 s on one thread on this project's machine
(`signoff sim signoff/litaf.toml passband --corner tt`, with other runs sharing it), against
182 s before KLU and the 10 ns internal step cap. One calibration draw takes about 14 s on
one thread (0.7 s for the amplifier deck, 2.4 s for the comparator, 9.2 s for the trim DAC,
1.1 to 1.4 s for the decision noise, and under a second for the model with the RTL in
Icarus; `signoff sim signoff/litaf.toml calibration --corner tt --samples 4`, 2026-12-23 at
03:19), against a budget of 10 s. The trim deck runs 30 cycles where it ran 14
(`doc/failures/trim-draw-summing-node-and-tolerance.md`), so the 600 draws of a sign-off run
now take about 140 core-minutes. The model's full sweep takes 5.5 s.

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
make check    # the tests, the drawn array, `signoff run` on signoff/caparray.toml and
              # signoff/litaf.toml, then the open items
```

`bash .ci/run` installs what the project uses (make, Tcl, tcllib and gnuplot from Debian) and
runs `make check`. The project also needs, already on the machine: the `signoff` command,
ngspice 45 with d_cosim, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and Yosys with
the OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. `signoff`
is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed
off. A row of signoff's own (a key with a colon) left in `signoff/pending` makes the run end
with `SIGNOFF OPEN`. The findings left there now are the project's own, from the crossings
of the ranges outside the sign-off corners; `make check` prints them after the verdicts.

While designing, run one bench at one corner:
`signoff sim signoff/litaf.toml passband --corner tt` (or `make bench BENCH=stability CORNER=ss_cold`),
after `make layout` has drawn the array into `build/layout`. Other targets:

| Target | What it does |
|---|---|
| `make sequencer` | the sequencer's self-checking bench in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, into `build/flow` |
| `make blocks` | the block benches at tt with two mismatch draws |
| `make powerup` | the recorded power-up calibration, outside CI (about 9 minutes) |
| `make crossings` | the crossings of the ranges, outside CI (about half an hour on 8 cores) |
| `make plots` | the model, the tone benches and 200 calibration draws at each corner into `build/plots`, then `doc/response.png` and `doc/calibration.png` (`make plots-draw` draws from runs already there) |
| `make picture` | a picture of each drawn cell: `doc/caparray.png`, `doc/cmfb.png`, `doc/cmfb_sum.png` |

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, with the reason for each size beside the device; `litaf.spice` only connects them |
| `rtl/` | the calibration sequencer `litaf_cal` in SystemVerilog |
| `model/` | the real-number model of the filter, its sweep, its calibration top and a DC check bench |
| `benches/` | plain ngspice decks: the whole-filter benches with their shared fixture, the block benches, the per-draw block decks (`blocks_*.sp`), the sequencer's testbench, the recorded power-up run, and `crossings/` |
| `flow/` | the sequencer's flow configuration, constraints and script |
| `layout/` | the Magic Tcl scripts that draw `caparray`, `cmfb` and `cmfb_sum`, and the KLayout script of their pictures |
| `tools/` | the measurements and bench drivers (tone fit, phase margin, start-up settling, noise estimate, array ratios, deck runner, model, calibration, sequencer, power-up record, plots), the crossings table and the netlist generators |
| `tests/` | tcltest suites of the measurements, their input records in `cases/`, planted faults in `faults/` |
| `signoff/` | the filter's configuration with its locked limits, the configurations of the array and of the drawn amplifier cells, and the open items |
| `doc/` | the datasheet, the design review table, the model, sequencer and power-up notes, the crossings, the plots and one note per design failure in `failures/` |

`ip/caparray.spice` and `benches/stability_network.inc` are generated by `tools/gen_caparray.tcl`
and `tools/gen_stability.tcl`, and a test checks that they match.
