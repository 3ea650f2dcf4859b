# Calibration sequencer

`litaf_cal` (`rtl/litaf_cal.sv`) nulls the filter's output offset with the 6-bit trim DAC.
While `cal` is high the input is shorted to common mode, so the comparator sees only the
offset. The sequencer waits for the filter to start, then runs a successive-approximation
search over the trim code and holds the result.

The search runs over the complement of the code. It starts from 63, tries clearing each bit
from the MSB down with the half step on, and keeps the bit cleared when the majority of 9
comparator decisions is high (the output plus half a step is still above the trip). It ends
on the least code whose output plus half a step is above the trip, so with the half step off
the output lies within half a step of the trip. Offsets beyond the trim range end on code 0
(positive offset) or 63 (negative offset) without wrapping.

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | in | 4 MHz filter clock: ph2 itself, so that `cmp` is sampled at the rise of ph2 |
| `rst_n` | in | asynchronous reset, active low |
| `cal` | in | calibration request, the same signal as the IP's `cal` pin; taken as synchronous to `clk` |
| `cmp` | in | comparator decision, high when the output is above the trip |
| `trim[5:0]` | out | trim code to the IP |
| `half` | out | adds half a step, on during the search only |
| `done` | out | high once a calibration has completed |

Every output is a register with an asynchronous reset, so the outputs are defined as soon as
`rst_n` is low, before any clock edge.

## Timing

Cycle 1 is the first rising edge at which `cal` is seen high with the sequencer idle. With
`cal` held high through reset, that is the first edge after the reset is released.

| Cycles | Activity | `trim` | `half` |
|---|---|---|---|
| 1 to 256 | filter start-up (100 cycles of common mode, 77 to settle a full-swing state, and margin) | last result | 0 |
| 257 to 268 | bit 5: 3 settling cycles, then 9 decisions | trial code | 1 |
| ... | bits 4 to 1, 12 cycles each | trial code | 1 |
| 317 to 328 | bit 0 | trial code | 1 |
| from 328 | done high, final code held | result | 0 |

The first trial code (31) is set at edge 256, and each decision at the twelfth edge of its bit
also sets the next trial code. The trim step shows at the output in the next sample, so the
3 settling cycles cover a loop latency of up to 4 samples. A calibration takes 328 cycles
(82 us), against the 512 that the specification allows.

### Comparator input

The latch is clocked at the fall of ph1e, 11 ns before the rise of ph2 that clocks the
sequencer, and holds `cmp` until it is clocked again, 239 ns after that edge. The
`cmp_timing` bench runs the comparator (clock drivers, preamplifier and latch with the IP's
bias, 10 fF on `cmp`) through decisions of 10 mV down to 10 uV of either sign, and finds the
least time from a mid-supply crossing of `cmp` to the next rise of ph2:

| Corner | 1.62 V | 1.98 V |
|---|---|---|
| tt | 8.64 ns | 9.87 ns |
| ss_cold | 6.53 ns | 9.64 ns |
| ff_hot | 9.45 ns | 10.03 ns |

So a decision takes at most 4.47 ns from the fall of ph1e. The earliest crossing after a
rise of ph2 comes 239.56 ns later (ff_hot at 1.98 V). The bench's clock drivers carry only
their wire estimates; in the whole IP the switches on p1e clock the latch 0.20 to 0.23 ns
later (the whole IP in calibration at tt, ss_cold and ff_hot, 2026-12-23 22:43 to 22:46,
extracted array and amplifiers, `doc/failures/sequencer-cmp-budget.md`). `flow/litaf_cal.sdc` therefore budgets 5 ns for the decision, so `cmp` has a max input
delay of 244 ns (settled 6 ns before the edge) and a min input delay of 239 ns. The rows
`cmp_setup_budget` and `cmp_hold_budget` hold the bench against these budgets at both
supplies at every corner, with least margins of 0.53 ns (ss_cold at 1.62 V) and 0.56 ns
(ff_hot at 1.98 V). The figures are from `signoff sim signoff/litaf.toml cmp_timing --corner
tt,ss_cold,ff_hot` on the mended SDC, 2026-12-23 at 23:04, schematic.

## States

| State | Leaves when | To |
|---|---|---|
| IDLE | `cal` high | WAIT, with `done` cleared |
| WAIT | `cal` low | IDLE |
| WAIT | 256th cycle | SEARCH, with trial code 31 and `half` on |
| SEARCH | `cal` low | IDLE, with the last result back on `trim` and `half` off |
| SEARCH | decision of bit 0 | FINISHED, with the result held, `half` off and `done` high |
| FINISHED | `cal` low | IDLE, with `done` still high |

Reset puts the sequencer in IDLE with `trim` at 31, `half` off and `done` low. Code 31 with
`half` off moves the output by half a step, the least a code can give.

## Requests and aborts

A calibration runs while `cal` is high. The chip holds `cal` high from reset for the power-up
calibration and lowers it once `done` is high. `done` then stays high and `trim` keeps the
result. If `cal` falls before the end, the search stops at the next edge, `trim` returns to
the last complete result (31 after reset), `half` goes off and `done` stays low. The next
rise of `cal` starts a new calibration with its own wait from a fresh trial code, so nothing
of an aborted search reaches a result.

## Verification

The testbench in `benches/sequencer/` runs the sequencer in Icarus around a behavioural loop,
w = offset + (code - 31.5) x step + half x step / 2, with cmp high when w is above the trip.
`make sequencer` (or `signoff sim signoff/litaf.toml sequencer`) prints `failures` and
`reset_unknowns`. It covers:

- offsets from -60 to +60 mV at steps of 1.35, 1.5 and 1.65 mV, each against the exact
  expected code, and both end codes reached,
- offsets exactly on a step edge, and just under and over one,
- a comparator with uniform noise of 0.3 step near the trip, one whose decisions alternate
  there, and one that is wrong on 4 of every 9 decisions (only a majority of all 9 gets the
  code right),
- done at cycle 328, `half` on exactly during the search, and the result held with `cal` high
  and low,
- `cal` dropped in the wait, in the search and at the last decision, and raised again after
  one and three cycles low,
- reset before the first clock edge, in the search and after done, with every output
  checked for X or Z after every clock edge from the first reset on.

`make flow` (or `signoff sim signoff/litaf.toml flow`) takes the sequencer through the stock
OpenROAD flow on sky130hd in `build/flow`, with `flow/config.mk` and `flow/litaf_cal.sdc`.
The flow repairs and reports at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners together, with a 5% derate on every cell and net delay. The script prints
`violations` (routing DRC, antenna nets, placement, and slew, capacitance, fanout, setup and
hold endpoints), `setup_slack_ns` and `hold_slack_ns` from the flow's metrics files. On the
present RTL and SDC it gives 0 violations, 2.30 ns of setup slack and 0.233 ns of hold slack
(`make flow`, 2026-12-23 at 22:54). The worst setup path runs from `cmp` through the vote's
half adders into `result[0]` at the slow corner, and the worst hold path is `result[1]`'s own
feedback at the fast corner.
