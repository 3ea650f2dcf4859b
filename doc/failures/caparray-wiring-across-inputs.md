# Wiring across the input capacitors of the drawn array

## Symptom
The first drawn `caparray` gave ratio errors of up to 13 % in the `ratios` bench
(`signoff run signoff/caparray.toml`, extracted).

## Cause
The switch-node and bottom-plate tracks ran side by side in the same channel and crossed at
the trunks. That added 4 to 7 fF of wiring across each input unit but none across the
feedback units, so every input-to-feedback ratio grew.

## Fix
The two kinds of track run in separate zones over a metal 3 vss plane, and the switch-node
tracks hop the bottom-plate trunks on metal 4. Every virtual-ground wire runs between vss
lines. The worst ratio error fell to 0.037 % (coefficient a). The planted layout fault
(`tests/faults/caparray_channel_plane_dropped.patch`, the plane left out) brings it back to
0.59 %.

The shielding costs capacitance to vss on the virtual grounds (about 245 fF on g3 and 155 fF
on g1 and g2), which lowers each amplifier's feedback factor. The filter's rows were run
again with the extracted array at every corner.
