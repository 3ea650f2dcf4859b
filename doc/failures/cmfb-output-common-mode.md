# OTA output common mode off by 35 mV in the filter

## Symptom
The start-up bench never settled: every OTA output common mode held 31 to 39 mV above
vcmo at tt (`signoff sim signoff/litaf.toml startup --corner tt`, schematic). The OTA's own
bench had shown 4 mV.

## Cause
The switched-capacitor CMFB holds out_cm - cmc at vcmo - vbn, so the output common mode
sits off by exactly the gate voltage the sinks need above vbn. The sinks had been sized
against a bench stand-in for the bias, a diode-connected reference at Vds = Vgs. The real
bias block holds its reference drain at 0.25 V, which gives a different vbn, and the CMFB
switches add their own charge every half cycle. The sinks (2.2 um in `ota`) were then
about a third too narrow, and cmc rose 35 mV above vbn (stability bench operating point).

## Fix
The sinks were resized in the whole filter: 4 um (the vbn density for the 10 uA the top
source leaves over) put the common mode 16 mV low, so they were centred at 3.3 um in
`ota` and 6.2 um in `ota_sum`. The error at the corners still depends on how the top
source, the tail and the sinks track, which this CMFB does not correct. The start-up row
at every corner shows what is left.

## Attempts on the corners
The start-up row missed at ff_hot (`signoff run`, schematic): the common modes held
+15 to +21 mV at the end of ph1 and up to +34 mV for OTA3 at the end of ph2, while tt settled
in 1 cycle and ss_cold in 21.

1. Sinks resized in the filter (above): centres tt, leaves a spread of 40 to 50 mV from
   ss_cold to ff_hot, which no single width fits into +-20 mV.
2. Moving the CMFB control to the 50 uA PMOS top sources, for about five times the
   transconductance, was worked through and not taken. Their gates carry about 700 fF, so
   the CMFB capacitors would have to grow to about 350 fF a side to keep the common-mode
   divider, which slows the summer, and the net loop gain would not improve.

3. A replica of a quarter of an `ota` half in `bias` (tail, input device at vcmi, top source,
   both cascodes, and a diode-connected sink) gives vcmr, the sink gate voltage at which the
   top source and half the tail balance at this corner, and the CMFB takes vcmr in place of
   vbn. Taken, with the two changes below.

The replica alone did not track. The `ota` bench, whose CMFB node has a DC path that holds it
exactly where the switched-capacitor CMFB would, put the output common mode 53 mV low at
ss_cold, 35 mV low at tt and 15 mV low at ff_hot. The kit's models are binned by width: the
32 um tail ran 12 % above eight times the 4 um reference at ss_cold, and the 1 um replica
sink did not match the 4 um sinks either (sinks of 1 um units alone took the ss_cold error
from -53 to -28 mV). Every tracking device of the OTAs is now a whole
number of the replica's own units (tail 4 um, top source 9.5 um, NMOS cascode 1 um, sink
1 um), and the bench then reads within 1.1 mV of vcmo at all three corners.

The CMFB switches were rebalanced by switched gate charge, taken from the kit's models as the
gate charge between on and off at the node voltage. Each p lvt half is 0.42/0.35 um. At
mid-rail the n half is an lvt 1.2/0.15 um device (the old 0.42/0.15 um n half carried a fifth
of its p half's charge), and the bottom-plate switches near 0.7 V became transmission gates
with a 0.65/0.15 um n half. Widening the mid-rail n halves to 2.2 um moved the output common
mode at ff_hot by only -1.5 mV, so these switches no longer set it.

In the whole filter with a full-unit replica sink, the common modes settled at 0 to -1 mV at
ss_cold, +0.5 to +7.6 mV at tt and +5 to +18 mV at ff_hot, higher at the end of ph2 than of
ph1 for OTA1 and OTA3. The replica sink was then narrowed to 0.88 um to centre that spread:

| Corner | End of ph1 (mV) | End of ph2 (mV) | Settled after (cycles) |
|---|---|---|---|
| ss_cold | -8.4 to -7.4 | -8.7 to -6.8 | 6 |
| tt | -9.5 to -8.3 | -9.2 to -4.3 | 7 |
| ff_hot | -6.5 to -2.2 | -3.6 to +5.3 | 5 |

The ranges cover the four OTAs at the end of the record (`signoff sim signoff/litaf.toml
startup`, schematic). The source of the remaining ff_hot rise, and of the gap between phases,
has not been found. It is not the CMFB switch charge.
