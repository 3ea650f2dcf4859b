# Real-number model

`model/litaf_model.sv` is a SystemVerilog model of the filter for Icarus
(`iverilog -g2012`). It keeps one charge balance a summing node and solves it once a phase,
so the filter's response, its offsets and the trim DAC come out of the same equations as the
schematic's capacitors. Every voltage is differential (p side minus n side) and every
capacitor is the mean of its two sides, in fF.

## Charge on a summing node

Each OTA holds its virtual ground at `vg = offset - vout / gain`. When an OTA integrates, the
charge on its summing node just before the switched capacitors join it equals the charge
just after, with every capacitor on the node holding charge against `vg`:

```
before = (CF + p) vg_last - CF vout_last + sum of C (VCMI - v_input at the fall of its sampling phase)
after  = (CF + C_joined + p + ps) vg - (CF + C_output) vout - sum of C v_far plate
```

`p` is the virtual-ground net itself, present in both phases. `ps` is the stray of the
switched top plates that join the node only while its OTA integrates, and that sit at VCMI
otherwise. At DC only `ps` counts, because the net's own charge does not change from one
sample to the next. Two parts of OTA1's `ps` do not face a quiet net. In the drawn array
Ca's top plate lies beside the input plates of CF4' and C4a, which hold -w and f1 on ph1
while Ca samples, so Ca brings `ps1w w - ps1f f1` to OTA1 on top of its own charge. In the
stopband that share of the summer's output moves the 600 kHz gain by 0.09 dB at tt
(`signoff sim signoff/litaf.toml model --corner tt`, 2026-12-23 08:38 without the two terms
and 09:30 with them, model).

With the input sampled at the fall of ph1e of cycle n, the four balances read, for
infinite gain, no strays and no offsets:

| Amplifier | Integrates | Capacitors on the node | Update |
|---|---|---|---|
| OTA1 | ph2 | CF1, Ca (x on ph1, f1 on ph2) | (CF1 + Ca) f1[n] = CF1 f1[n-1] + Ca x[n] |
| OTA2 | ph1 | CF2, Cb1 (-f2 on ph2, VCMO on ph1) | CF2 s[n] = CF2 s[n-1] - Cb1 f2[n-1] |
| OTA3 | ph2 | CF3, Cb2 (-x on ph1, f2 on ph2), Cs (-s on ph2) | (CF3 + Cb2) f2[n] = CF3 f2[n-1] - Cb2 x[n] + Cs s[n] |
| OTA4 | ph2 | CF4, C4a and C4b (f1, f2 on ph1), C4c and C4d (-f1, -f2 on ph2), CF4' (-w on ph1), trim DAC | CF4 w[n] = (CF4 - CF4') w[n-1] + C4a f1[n-1] + C4b f2[n-1] + C4c f1[n] + C4d f2[n] |

With the unit counts (5, 17, 3, 11, 4, 16, 9, 4, 4 and 2) these are the plan's accumulators,
and the summer gives w[n] = (f1[n] + f1[n-1] + f2[n] + f2[n-1]) / 2. The finite gain and the
strays enter through `vg`, so the model follows the schematic's signs and placements from
`ip/litaf.spice` without any other correction.

The summer's CF4 is never reset, so its charge does not count at DC. An offset of OTA4
reaches w multiplied by (C4a + C4b + C4c + C4d + CF4' + ps4) / CF4', which is 4.11 with the
extracted array at tt. OTA1's offset reaches w multiplied by (Ca + ps1) / Ca (1.32), OTA2's
by (Cb1 + ps2) / Cb1 (1.37), and OTA3's is taken up by OTA2.

## Timing

| Event | What the model does |
|---|---|
| fall of ph1e | Ca and Cb2 sample x (zero while cal is high), C4a, C4b and CF4' sample f1, f2 and -w, and the comparator decides on the held w while cal is high |
| fall of ph1 | OTA2 settles s |
| fall of ph2e | OTA1 and OTA3 settle f1 and f2, then the summer settles w with the trim code present then, and Cb1 samples -f2 |
| fall of ph2 | w is held on the output through the next ph1 |

The trim code is read at the fall of ph2e, so a code set by the sequencer early in ph2 shows
in w at the end of the same ph2, the next sample that the comparator sees. The trim DAC's
charge is scaled so that the DC shift of w is exactly the sum of the steps of the bits that
are set, less half the sum of all six steps, plus the half step when `half` is high. Codes 0
and 63 therefore sit symmetric about zero, and code 31 with the half step gives no shift
with nominal steps. The comparator goes high when w plus its noise is above its trip point,
and holds its decision while cal is low. The noise has a white part, a new Gaussian sample
at every decision, and a low-pass part, a first-order noise state that moves on once a cycle
at the fall of ph1e:

```
n[k] = r n[k-1] + sqrt(1 - r^2) sigma g[k]
```

with g[k] a unit Gaussian sample, so that n keeps the rms sigma and the correlation r^m
between decisions m cycles apart. The state starts at sigma times a Gaussian sample. An
unknown cal, trim bit or half is reported with `$error` and taken as low. At start-up each
accumulator takes a value drawn uniformly over +-0.5 V from the seed.

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| ph1, ph2, ph1e, ph2e | in | logic | the IP's clock phases |
| x | in | real | differential input, V |
| cal | in | logic | calibration: the input is shorted to common mode and the comparator decides |
| trim[5:0] | in | logic | trim code, binary offset |
| half | in | logic | adds half a step |
| w | out | real | held differential output, V |
| cmp | out | logic | comparator decision |

## Parameters

Every parameter is a vvp plusarg of a real number (`+name=value`). A value that is not a plain
number, a coefficient capacitor or gain below 1, a negative stray or noise, or a noise pole
of 1 or more stops the run.

| Plusarg | Unit | Default | Meaning |
|---|---|---|---|
| ca cf1 cb1 cf2 cs cb2 cf3 cf4 cf4r c4a c4b c4c c4d | fF | unit counts times 53 | coefficient capacitors |
| p1 p2 p3 p4 | fF | 53 | virtual-ground nets |
| ps1 ps2 ps3 ps4 | fF | 90, 62, 168, 249 | switched top-plate strays (the extracted array at tt, with the trim DAC in ps4) |
| ps1w ps1f | fF | 0, 0 | the parts of ps1 that face the input plates of CF4' and C4a (1.34 and 0.78 fF in the drawn array) |
| ota1_gain .. ota4_gain | V/V | 3162 | DC differential gain |
| ota1_offset_mv .. ota4_offset_mv | mV | 0 | input-referred offset, v(inn) - v(inp) at balance |
| cmp_offset_mv | mV | 0 | comparator trip point, referred to w |
| cmp_noise_white_mv, cmp_noise_lowpass_mv | mV | 0.1, 0 | rms of the comparator's white and low-pass noise, referred to w |
| cmp_noise_pole | | 0 | pole r of the low-pass noise, from 0 up to but not including 1 |
| trim_step0_mv .. trim_step5_mv, half_step_mv | mV | 1.5 times 2^k, 0.75 | change of w for each bit alone against code 0, and the half step |
| seed | | 1 | start-up state and comparator noise |

The comparator noise defaults are an assumption. The calibration bench replaces them in
every draw with an estimate from `.noise` at its corner (`benches/blocks_noise.sp`, terms in
`tools/calibration.tcl`). The white part adds in power the kT/C of the capacitors that the
summer samples on ph1, w's noise with the filter held in ph2, and the preamplifier's
input-referred noise counted twice for its auto-zero. The low-pass part is the noise that
the accumulators keep from cycle to cycle, described in
`doc/failures/decision-noise-without-accumulators.md` with its figures.

## Model bench

The `model` bench (`tools/model.tcl`) builds the parameters at its corner and runs the sweep:

- The capacitors and strays come from the extracted `caparray` in `$SIGNOFF_NETLIST`, read by
  `tools/ratios.tcl` at the kit's nominal MIM density. `p` is each virtual-ground net's
  capacitance to every net but its own feedback capacitor's output plate, and `ps` is the
  capacitance of the switched top plates to every net but their own bottom plates and the
  virtual ground. `ps1w` and `ps1f` are Ca's top plate's capacitance to the input plates of
  CF4' and C4a on its own side.
- `benches/blocks_ota.sp` simulates the four amplifiers (three `ota` and one `ota_sum`, each
  its own instance) in the stage of the `ota` bench at the corner, for the offset at the
  operating point, the gain at the quiescent point (a 1 mHz AC run) and the input
  capacitance of each input node (a 1 MHz AC run). The input capacitance is added to `p`.
  The calibration bench runs the same deck in every mismatch draw.
- The trim DAC's series unit in series with its common plate, from the `trimdac` schematic,
  is added to `ps4`.

`model/sweep.sv` takes the impulse response over 1024 samples, less that of a second copy of
the model with no input, so the start-up state and the offsets drop out. Its DFT gives the
gain on a 250 Hz grid up to 200 kHz and a 1 kHz grid from 600 kHz to 2 MHz, and each local
extreme is refined on a 2 Hz grid. `ripple_db` is the peak-to-peak gain from DC to 200 kHz,
and `stop_min_db` is the least attenuation from 600 kHz to 2 MHz against the DC gain.
Given `+response=FILE`, the sweep also writes the gain on a 1 kHz grid from DC to 2 MHz into
FILE (frequency in Hz and gain in dB, a line each). The model bench, and the edge bench for
its model run, always ask for it as `response.txt` in the run folder, for `doc/response.png`.
No bench reads it back.

| Case | Ripple (dB) | Least attenuation (dB) | Gain at 200 kHz (dB) |
|---|---|---|---|
| Model, unit counts, infinite gain | 0.275 | 40.85 | -0.126 |
| Model, one unit on every virtual ground, 60 dB | 0.277 | 41.02 | -0.193 |
| Model bench at tt (extracted array, schematic OTAs) | 0.276 | 40.97 | -0.1675 |
| `edge` bench at tt, transistors with the extracted array | | | -0.1680 |

The first two rows are the sweep run alone (`vvp` on `model/sweep.sv`, 2026-12-22), with
every stray at zero and a gain of 10^12, then with `p1` to `p4` at 53 fF, `ps1` to `ps4` at
zero and a gain of 1000. The model-bench row is `signoff sim signoff/litaf.toml model
--corner tt` and the edge row `signoff sim signoff/litaf.toml edge --corner tt`, both on
2026-12-22 (the README's model and tone runs). The offset gains above (4.11, 1.32, 1.37)
come from the parameters that model run printed.

The `edge` bench runs the whole filter and then the same model at its corner, and prints the
difference of the two gains at 200 kHz as `model_delta_db`. The `stop` bench runs the filter
twice, with a tone at 600 kHz and then at 1 MHz, and prints the differences of the
attenuations as `model_delta_db` (600 kHz, the one the agreement row bounds) and
`model_delta_1m_db`, beside the sweep's `gain_600k_db` and `gain_1m_db`.

The model samples both branches at the same instant. The circuit matches them instead: each
branch's charge lags the input by its switches' on-resistance times its capacitance, and
Cb2's switches are sized so that its lag equals Ca's at every corner. A lag common to both
branches only delays the input. A skew between them is not in the model, and it shows at
once in the stopband, where the output is the small difference of the two branches
(`doc/failures/model-stopband-gap.md`).
