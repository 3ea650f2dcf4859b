# Model optimistic in the stopband

## Symptom
At tt the `stop` bench gives 40.645 dB of attenuation at 600 kHz on transistors with the
extracted array, and the model at the same corner 40.992 dB, a gap of 0.347 dB
(`signoff sim signoff/litaf.toml stop --corner tt`, 2026-12-23, schematic OTAs and CMFB
before the OTA gain change). At 200 kHz the two agreed within 0.0005 dB in the corner runs,
and at 100 kHz the model gives -0.297 dB against the passband run's -0.309 dB, so the gap is
a stopband one.
The stopband row is judged on the model, so its margin reads about 0.35 dB too high.

## What it is not
Each test below is one stop run at tt in a scratch configuration (not committed), beside the
model bench with the same array. Figures are attenuation at 600 kHz.

| Case | Transistors | Model | Gap |
|---|---|---|---|
| extracted array, real switches (the product) | 40.645 | 40.992 | 0.347 |
| schematic array, real switches | 40.690 | 40.961 | 0.271 |
| clock and tone both halved (500 ns period, 300 kHz), extracted array | 40.705 | 40.992 | 0.287 |
| prefilter of 10 ohm in place of 1 kohm, extracted array | 40.652 | 40.992 | 0.340 |
| schematic array, every switch an ngspice `sw` of 300 / 150 ohm | 40.978 | 40.961 | -0.017 |
| the same with 3 kohm / 1.5 kohm | 40.945 | 40.961 | 0.016 |
| the same with 4 / 6 fF on each switch terminal | 40.982 | 40.961 | -0.021 |
| `sw` switches, only the input switches real | 40.956 | 40.961 | 0.005 |
| `sw` switches, only the right-plate switches real | 40.956 | 40.961 | 0.005 |
| `sw` switches, only the other left-plate switches real | 40.973 | 40.961 | -0.012 |
| input and right-plate switches real | 40.820 | 40.961 | 0.141 |
| left-plate (ph1, ph2) and right-plate switches real | 40.792 | 40.961 | 0.169 |
| early phases 8 ns ahead of ph1 and ph2 in place of 3 ns, extracted array | 40.644 | 40.992 | 0.348 |

So the array's couplings beyond the four strays give about 0.08 dB, settling about 0.06 dB,
and the prefilter and the OTA gain nothing measurable. A regression of the sampled states
of the transistor run (two tones, 600 and 170 kHz) gives OTA1 to OTA3 the model's
coefficients to 0.01 %, but leaves in f1 a term of -0.16 % of f2 that no capacitor explains.

## Cause
The gap needs a real right-plate switch and a real left-plate switch together. When the
right-plate switch opens, its channel charge (the p half carries about five times the n
half's) splits between the virtual ground and the capacitor's right plate. The share that
goes to the plate depends on the impedance behind it, which is the left-plate switch's
on-resistance at the left plate's voltage. That voltage is the signal, so each opening puts
a signal-dependent charge on a summing node, different for every branch. Plain bottom-plate
sampling does not remove it, and the early-phase lead does not change it. The model has no
such term.

## Attempts
1. Settling: halving the clock takes 0.06 dB of the gap only (table above).
2. Right-plate switches with the p half sized for the same channel charge as the n half
   (0.42 and 0.86 um wide in place of 2 and 4 um), extracted array, scratch netlist: 40.741 dB
   at tt (gap 0.25 dB) and 41.139 dB at ss_cold, where the gap turns over. The charge balance
   of a transmission gate moves with the corner, so the balance alone does not hold the model
   to the transistors, and it was not taken into the IP.
3. Right-plate switches of Ca, Cb2, Cs and CF4' at the small `tgate` size (half the channel
   charge), extracted array, scratch netlist: 40.708 dB at tt, a gap of 0.28 dB. Not taken.

## Status
With the raised OTA gain and the OTAs and CMFB cells drawn, the gap is 0.207, 0.363 and
0.189 dB at tt, ss_cold and ff_hot (`signoff sim signoff/litaf.toml stop --corner C`,
2026-12-23 between 03:22 and 03:41, extracted array and amplifiers), and 0.210, 0.364 and
0.189 dB in the sign-off run of 04:16 (`bash .ci/run` on a clean clone). At the corner runs the
model agrees within 0.006 dB at 200 kHz (`edge`) and within 0.012 dB at 100 kHz (the model
bench's response against the `passband` gain). Open. The `stop` bench prints `model_delta_db` at 600 kHz, and the project's row
`model_stop_agreement` (0.05 dB) is listed in `signoff/pending` with its figures. A fix
either takes the switch charge into the model, as a charge per branch proportional to the
left-plate voltage and measured by a block run at each corner, or removes it in the circuit
(smaller right-plate switches with half-size dummies).
