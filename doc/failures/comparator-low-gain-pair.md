# One comparator pair with a low preamplifier gain at ss_cold

## Symptom
In the `comparator` bench at ss_cold (`--samples 2`, schematic), pair 14 of the first
seeded draw reaches a preamplifier gain of 21.0, against about 33 for the other 63 pairs,
and it repeats on a rerun. In an earlier version of the bench the same pair decided wrongly
on its first cycle after the operating point.

## Cause
Not found. The gain still meets the plan's floor of 20 and the pair's offset is 0.19 mV.
The likeliest suspect is the preamplifier's output common mode, set by the two 400 kohm
resistors against the PMOS loads, which mismatch can push towards the edge of saturation
at 1.62 V and -40 C.

## Status
Open. The bench waits three cycles before its first reading, so the start-up decision does
not count. The preamplifier's least gain at each corner is printed by the bench and read
before the corners are closed.
