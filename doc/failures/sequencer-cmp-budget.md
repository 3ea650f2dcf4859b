# Sequencer SDC gave cmp 43.5 ns that the comparator does not leave

## Symptom
`flow/litaf_cal.sdc` set cmp's max input delay to the period less 50 ns, so STA took cmp to
be settled 50 ns before the rise of ph2 that clocks `litaf_cal`. The latch is clocked at
the fall of ph1e, only 11 ns before that edge. The `cmp_timing` bench found cmp crossing
mid-supply 6.53 ns before the edge at ss_cold and 1.62 V (8.64 to 10.03 ns at the other
corners and supplies), so the row `cmp_setup_budget` read -43.47 ns. `make flow` reported
46.30 ns of setup slack, of which 43.5 ns did not exist. The block still met timing,
because its worst path from cmp takes about 4 ns.

## Cause
The budget was written as a round figure inside ph2 and never held against the comparator.
The flow bench reads only the slack that the SDC produces, so nothing compared the SDC's
assumption with the latch's clock and decision time.

## Fix
The SDC sets cmp's max input delay to the fall of ph1e plus a 5 ns decision budget, 244 ns
after the clock edge, and its min input delay to the next fall of ph1e, 239 ns after it.
The bench measures the least settling before the edge and the least hold after it for
10 mV to 10 uV of either sign, and the rows `cmp_setup_budget` and `cmp_hold_budget` hold
both against the SDC at both supplies at every corner. The least margins are 0.53 ns
(ss_cold at 1.62 V) and 0.56 ns (ff_hot at 1.98 V), schematic (`signoff sim`, 23:04), and
`make flow` (22:54) now reports 2.30 ns of setup slack on the path from cmp into `result[0]`.

The bench's clock drivers carry only their wire estimates. A run of the whole IP in
calibration at trim code 31 (tt, ss_cold and ff_hot, 2026-12-23 22:43 to 22:46, extracted
array and amplifiers) clocked the latch 0.20 to 0.23 ns later after the fall of ph1e than
the bench does, and reset it 0.3 to 0.5 ns later after the rise of ph2, because p1e and p2
drive the filter's switches. The 5 ns budget covers the bench's 4.47 ns and the 0.2 ns
together.
