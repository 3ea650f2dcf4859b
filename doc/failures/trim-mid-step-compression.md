# Trim DAC middle step compressed by the ladder taps

## Symptom
The `trim` bench (the summer with the real trim DAC and bias, schematic, still with plain
unit capacitors for CF4; `signoff sim signoff/litaf.toml trim --corner C`) gave a middle step
(code 31 to 32) of 1.441 mV against a mean step of 1.492 mV at tt, and 1.232 against 1.351 mV
at ss_cold, 4 and 9 % low. The half step over the middle step then read 0.512 and 0.536. With
the extracted array and the 22-unit taps the corner runs give 1.43 against 1.49 mV at tt and
1.23 to 1.24 against 1.36 mV at ss_cold.

## Cause
The load that the trim units put on the vtrh and vtrl ladder taps changes with the code, and
the taps' source resistance (the ladder, about 45 kohm at a tap, behind 3.7 pF of decoupling)
turns that load into a code-dependent swing. In a variant of the bench with ideal taps (not committed), at ss_cold the middle step is
1.345 mV against a mean of 1.354 mV, and the half-step ratio is 0.503.

## Status
Not fixed. The DAC stays monotonic, and a compressed middle step only makes the search's
last step smaller, so the calibration residual does not grow. The model stage takes the step
per bit from this bench at each corner. Lower tap resistance in `bias` (a lower-valued
ladder, at some supply current) would remove it.
