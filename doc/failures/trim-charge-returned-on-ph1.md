# Trim DAC charge returned on ph1

## Symptom
With the trim DAC in the filter, codes 0 and 63 moved the held output by only +0.18 and
-0.17 mV (`signoff sim signoff/litaf.toml trim_step --corner tt`, schematic), against about
+-47 mV from the DAC's own bench.

## Cause
The series unit was tied to OTA4's summing node in both phases. The charge it injected on
ph2 came back out on ph1, when the common plate was reset to vcmi. OTA4 keeps its feedback
capacitor through ph1, so the output lost the trim exactly while it was held and sampled.
The DAC's own bench held the summing node with a source and counted charge over a whole
cycle, which could not show this.

## Fix
The series unit's far plate is switched like every other summer input: to the summing node
on ph2e and to vcmi on ph1e. The same run then gave -47.03, -0.72, +0.72 and +47.02 mV at
codes 0, 31, 32 and 63 (step 1.49 mV), and the summing node no longer carries the unit on ph1.
