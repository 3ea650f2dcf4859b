# OTA1 phase margin lost to the drawn fold-node wiring

## Symptom
With `ota` and `ota_sum` drawn and extracted (capacitance only) in the whole filter, the least
differential phase margin at tt fell from 69.2 deg on the schematic to 63.1 deg, in OTA1's
phase-1 loop (`signoff sim signoff/litaf.toml stability --corner tt`, 2026-12-23 about 02:15).
The same loop had 65.8 deg at ff_hot on the schematic, so ff_hot would have been close to the
60 deg floor.

## Cause
The first layout had 120 fF of wiring on each fold node (f1, f2), against roughly 150 fF of
device capacitance there. Every row alternates the two sides, so each fold-node track crosses
the whole row and runs out to its trunk at the side. The first rows were wide (top sources and
the input pair in 16 fingers a row) and the metal 2 tracks sat 0.4 um apart. About a third of
the wiring capacitance is to vdd, from the fold-node stubs and tracks over the n-well.

## Fix
Two changes, each judged on OTA1's phase-1 loop alone, extracted:

| Change | Fold-node wiring | Phase margin |
|---|---|---|
| first layout, 22 um load capacitors | 120 fF | 63.1 deg at tt |
| fingers twice as tall (top sources 19 um, cascodes 14 um, input 8 um), half as many a row, track pitch 1 um | 91 fF | 64.6 deg at tt |
| and load capacitors 25 um (about 1.27 pF) | 91 fF | 65.3 deg at ff_hot |

The larger load moves OTA1's crossover from 36 to 28 MHz at ff_hot, still far above the
11 MHz that 0.1 % settling in 100 ns needs.
