# Comparator decision noise taken as a stated figure

## Symptom
The calibration bench gave the model a comparator decision noise of 0.6 mV rms, the figure
that the plan's review had used against the vote. No simulation stood behind it, and it is
what lets a draw end beyond half a step.

## Cause
ngspice's devices make no noise in a transient, and the project has no periodic noise
analysis, so no block run printed a figure.

## Fix
Each draw now runs `benches/blocks_noise.sp`, and `tools/calibration.tcl` builds an estimate
at the corner from it, referred to w, with three terms added in power:

| Term | From |
|---|---|
| kT/C on ph1 | kT from a 1 pF reference in the same `.noise` run, over CF4 with the capacitors that the summer samples on ph1 and dumps on ph2 (C4a to C4d, CF4' and the switched top-plate strays with the trim DAC's series unit), both sides |
| w held in ph2 | `.noise` of the summer in its ph2 state, OTA4 with its noise gain, the ph2 switches and the references, 10 kHz to 10 GHz |
| preamplifier | `.noise` of the preamplifier tracking in ph1, its output noise from 10 kHz to 10 GHz over its gain at 10 kHz, counted twice in power because the auto-zero stores one sample and the decision reads another |

The deck runs without KLU, which breaks `.noise`. The trim DAC is left out of the summer,
which lowers the ph2 term by about 2 %. The latch's own noise, divided by the preamplifier
gain of 25 to 37, is not counted.

The calibration bench at each corner (`signoff sim signoff/litaf.toml calibration --corner C
--samples N`, 2026-12-23 between 03:19 and 03:21, four draws at tt and two at the others,
schematic blocks with the extracted array) gave, in mV rms:

| Corner | kT/C on ph1 | w held in ph2 | Preamplifier | Total |
|---|---|---|---|---|
| tt | 0.388 | 0.318 to 0.331 | 0.227 to 0.229 | 0.550 to 0.559 |
| ss_cold | 0.342 | 0.275 to 0.283 | 0.350 to 0.356 | 0.561 to 0.569 |
| ff_hot | 0.447 | 0.391 to 0.399 | 0.245 to 0.252 | 0.645 to 0.647 |

The stated 0.6 mV was close, but the estimate is now the draw's own, and it is larger than
stated at ff_hot.

This estimate left out the accumulators' own noise, which the vote does not average.
`doc/failures/decision-noise-without-accumulators.md` adds it.
