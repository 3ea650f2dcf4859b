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

This is the first stage of the design: every block is a first cut on transistors, signed off at
the typical corner. Corners, mismatch and the drawn capacitor array come next, then the model,
the sequencer and the datasheet. `signoff/pending` lists everything that is not met yet.

## Block diagram

```
             ph1 ph2 ph1e ph2e cal                      trim[5:0]
                     |                                      |
                  clkdrv (phases and complements)        trimdac (ph2)
                                                            |
 inp/inn -+-[Ca 5]---> OTA1 (CF1 17) --f1--[2 + 2]---+      v
          |                                           +--> OTA4 summer (CF4 4, CF4' 4) --> outp/outn
          +-[Cb2 4]--> OTA3 (CF3 16) --f2--[2 + 2]---+                        |
                        ^                  |                                   +--> preamp --> latch --> cmp
                        |               [Cb1 3]
                        +--[Cs 9]-- s -- OTA2 (CF2 11)

 iref --> bias: vbn vcn vbp vcp, and from a poly ladder vcmo vcmi vtrh vtrl
```

Capacitor counts are 53 fF units per side, all in `caparray`. Each OTA has its own
switched-capacitor common-mode feedback cell (`cmfb`, `cmfb_sum`).

## Results

Figures are from the transistor schematic (no layout yet), with estimated wire loads. Min and
max are over the three sign-off corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R
and C) and ff_hot (1.98 V, 125 C, low R and C). "Sign-off run" is `signoff run
signoff/litaf.toml` inside `bash .ci/run` on a clean clone, 2026-12-22 at 14:52; the other
runs are `signoff sim` of the same day.

| Parameter | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| Gain at 100 kHz, 1 Vpp | -0.311 | -0.303 | -0.300 | dB | -0.5 to 0.5 | sign-off run, passband |
| Gain at 100 kHz, 5 mismatch draws at tt | -0.308 | | -0.298 | dB | -0.5 to 0.5 | sign-off run, passband |
| Gain at 200 kHz | -0.191 | -0.172 | -0.169 | dB | -0.5 to 0.5 | sign-off run, edge |
| Attenuation at 600 kHz | 40.78 | 40.78 | 40.94 | dB | at least 37 | sign-off run, stop |
| THD, 1 Vpp at 100 kHz | -80.0 | -70.1 | -70.1 | dB | at most -60 | sign-off run, passband |
| Supply power | | 1.007 | | mW | at most 1.5 | sign-off run, passband at tt |
| Phase margin, differential, worst loop | 61.1 | 65.6 | 67.0 | deg | at least 60 | sign-off run, stability |
| Phase margin, common mode, worst loop | 90.0 | 90.0 | 91.1 | deg | at least 45 | sign-off run, stability |
| Start-up after the 10 us ramp | 1 | 1 | not settled at ff_hot | cycles | at most 100 | sign-off run, startup |
| In-band SNR against 1 Vpp, estimate | 65.6 | 67.0 | 68.2 | dB | stretch, no limit | sign-off run, noise |
| Trim step (codes 0 to 63) | | 1.50 | | mV | | trim_step at tt |
| Trim range | | +-47.2 | | mV | | trim_step at tt |
| OTA DC gain over +-0.26 V | | 63.8 | | dB | at least 60 | benches/blocks/ota_gain.sp at tt |

The start-up row misses at ff_hot, where the OTA output common modes hold 15 to 34 mV above
vcmo (`doc/failures/cmfb-output-common-mode.md`). In calibration mode the comparator decides
correctly at +-0.72 mV on the held output (trim_step at tt, codes 31 and 32).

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
| cmp | out | clocked | comparator decision, valid through ph2 (high when outp is above outn) |

## Using it

Two commands do everything on a fresh machine of this project's kind:

```
make          # the passband, edge and stop benches at typical, and a small response table
make check    # the tests, then `signoff run signoff/litaf.toml`, then the open items
```

`bash .ci/run` installs what the project uses (make and Tcl from Debian) and runs `make check`.
The project also needs, already on the machine: the `signoff` command, ngspice 45, and the
sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the
run ends with `SIGNOFF OPEN`.

While designing, run one bench at one corner:
`signoff sim signoff/litaf.toml passband --corner tt` (or `make bench BENCH=stability CORNER=ss_cold`).

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, with the reason for each size beside the device; `litaf.spice` only connects them |
| `benches/` | plain ngspice decks of the sign-off, their shared fixture, and `blocks/` with each block's own bench |
| `tools/` | the measurements (tone fit, phase margin, start-up settling, noise estimate) and the netlist generators |
| `tests/` | tcltest suites of the measurements, their input records in `cases/`, planted faults in `faults/` |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the design review table and one note per design failure in `failures/` |

`ip/caparray.spice` and `benches/stability_network.inc` are generated by `tools/gen_caparray.tcl`
and `tools/gen_stability.tcl`, and a test checks that they match.
