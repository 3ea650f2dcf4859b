# Sequencer flow failed under make check

## Symptom
The clean-clone CI run of 2026-12-22 at 23:05 failed its three flow rows: the flow bench
exited with "No rule to make target .../2_1_floorplan.sdc". The same bench had passed with
`signoff sim signoff/litaf.toml flow` run from a shell.

## Cause
`make check` runs `signoff run` from a make that sets `--jobs=3`. Its job flags reach the
flow script's own `make -f $FLOW_HOME/Makefile` through MAKEFLAGS in the environment, so the
flow's steps ran in parallel and raced. `make bench BENCH=flow`, which also runs under the
project's Makefile, failed the same way.

## Fix
`flow/flow.tcl` removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES from its environment
before it starts the flow, which runs its steps in order and its tools on NUM_CORES. Then
`make bench BENCH=flow` ran the flow to its end, with 0 violations, in 84 s.
