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
The start-up row still misses at ff_hot (`signoff run`, schematic): the common modes hold
+15 to +21 mV at the end of ph1 and up to +34 mV for OTA3 at the end of ph2, while tt settles
in 1 cycle and ss_cold in 21.

1. Sinks resized in the filter (above): centres tt, leaves a spread of 40 to 50 mV from
   ss_cold to ff_hot, which no single width fits into +-20 mV.
2. Moving the CMFB control to the 50 uA PMOS top sources, for about five times the
   transconductance, was worked through and not taken. Their gates carry about 700 fF, so
   the CMFB capacitors would have to grow to about 350 fF a side to keep the common-mode
   divider, which slows the summer, and the net loop gain would not improve.

The next attempt is a replica branch in `bias` that finds the sink gate voltage for which a
scaled half-OTA sits at vcmo, used as the CMFB reference in place of vbn, so that the
reference follows the corners.
