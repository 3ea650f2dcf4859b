# Trim step 5 % short with the drawn array

## Symptom
With the extracted array in the filter, the whole-filter `trim_step` bench at tt gave
-44.6 mV at code 0 (`signoff sim signoff/litaf.toml trim_step --corner tt`), where the
schematic had given -47.0 mV. The summer-only `trim` bench, which still had plain unit
capacitors for CF4, showed nothing.

## Cause
The drawn array carries about 10.8 fF of wiring from g4 to w, across CF4's 212 fF, and each
summer input carries wiring in the same proportion, so the filter's ratios hold (the
`ratios` row reads 0.04 % at worst). The trim charge enters through its own series unit,
outside the array, so every trim step is divided by a CF4 about 5 % larger.

## Fix
The trim taps moved from 21 to 22 ladder units either side of vcmo (`bias`), which restores
the step by 4.8 %, and vcmo stays midway between them, so the half step stays exactly half.
The `trim` bench now uses the `caparray` cell, extracted in sign-off runs, in place of its own
unit capacitors, so it sees the same CF4 as the filter.
