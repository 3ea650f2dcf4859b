# Recorded power-up run over its time budget

## Symptom
The first recorded power-up calibration (`benches/powerup/powerup.sp`, whole filter at tt
with the sequencer's RTL in d_cosim, 396 cycles after a 10 us ramp) took 16 min 17 s on one
thread, against the 15 minutes allowed for it. A passband run of 161 cycles takes 91 s, so
the same step control would have given about 5 minutes.

## Cause
ngspice lowers the transient tolerance trtol from 7 to 1 whenever XSPICE devices are present
("Reducing trtol to 1 for xspice 'A' devices" in the log). The bridges and d_cosim made it
take four to seven times more time steps in the analog part, which dominates the run.

## Fix
`.option xtrtol=7` keeps the tolerance of every other bench. The run took 8 min 53 s and
reached done at cycle 328, with the offset before calibration 0.013 mV from the first run's.
The two runs ended on neighbouring codes (31 and 32) because the nominal circuit sits within
0.01 mV of a decision at the last bit; both leave under half a step (`doc/powerup.md`).

A second finding on the way: d_cosim fills an Icarus module's vector ports from their most
significant bit, in the order the instance lists its nodes. A wrapper that took the first
node as bit 0 never saw its reset and left every output unknown. `litaf_cal_cosim.sv` says
so beside its ports.
