Litaf design review
===================

The plan was reviewed before any circuit was designed, against the specification alone.
Each finding below gives the failing case, its severity, the fix taken into the plan, and
the run that covers it. Figures name their run and their view. "Schematic" means the
transistor netlists of ``ip/`` with estimated wire loads, before any layout.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - Resetting the summer on ph1 puts OTA4 in unity feedback, pulls its inputs to VCMO and
       leaves the tail in triode at ss_cold, with a common-mode kick every cycle.
     - serious
     - The summer is never reset. CF4' samples w on ph1 and takes it away on ph2, so OTA4
       stays in feedback and its summing node stays at VCMI.
     - ``summing_node`` bench (OTA4's summing-node common mode against VCMI, and its tail
       voltage, over the last of 24 cycles with a 1 Vpp 100 kHz input), schematic.
       R1_FIGURES
   * - R2
     - A 6-bit trim array straight on OTA4's summing node cuts its feedback factor to 0.16 or
       lower and multiplies its offset.
     - serious
     - The binary array of 2 x 2 um units couples through one series 5 x 5 um unit. This
       stage found that the series unit must also be switched off the summing node on ph1
       (``doc/failures/trim-charge-returned-on-ph1.md``).
     - ``stability`` bench, which holds the whole filter with its trim DAC in each phase:
       OTA4 R2_STABILITY. ``trim_step`` bench at tt, schematic, held output at codes 0, 31, 32
       and 63: R2_TRIM.
   * - R3
     - 51 dB of OTA gain at a corner or at the peak of the swing fails the gain and THD rows.
     - serious
     - At least 60 dB over the whole +-0.26 V swing per side at every corner, 70 dB aimed at
       typical.
     - ``benches/blocks/ota_gain.sp`` at tt with its bench-only bias stand-in, schematic:
       ``ota`` 63.8 dB least over the swing (64.4 dB at zero swing), ``ota_sum`` 63.8 dB
       (64.5 dB). The 70 dB aim is missed (``doc/failures/ota-gain-below-aim.md``).
       Every corner: the corner stage.
   * - R4
     - The AC operating point of a switched-capacitor loop does not exist as drawn, so a margin
       printed from it can be that of an amplifier that is off.
     - serious
     - Every floating node gets a bench-only DC path with its pole far below crossover
       (``benches/probed_ota.inc`` says which), and the operating point is printed.
     - ``stability`` bench at tt, schematic, OTA1 in phase 2: R4_FIGURES
   * - R5
     - The SAR residual is one step, the latch offset was left out, and eight votes can tie.
     - serious
     - A half-size shift during the search, preamp gain of at least 20, nine votes a bit.
     - Sequencer bench, comparator mismatch run and calibration bench: the model stage.
       The half-size shift is not in ``trimdac`` yet.
   * - R6
     - The stopband claim began at the wrong frequency.
     - minor
     - The plan gives the 37 dB crossing (573 kHz) and the floor from 600 kHz apart.
     - ``stop`` bench at tt, schematic: R6_FIGURE at 600 kHz. ``model.stop_min_db``: the
       model stage.
   * - R7
     - MIM matching was said to be 0.56 % a unit.
     - not confirmed
     - None: the kit's model gives 0.09 % for a 5 x 5 um unit.
     - Model bench with extracted ratios: the layout stage.
   * - R8
     - The CPU budget undercounted the whole-circuit runs.
     - minor
     - Each whole-circuit run is timed and held under 5 minutes on one thread.
     - R8_FIGURES
   * - R9
     - One OTA cell sees feedback factors from 0.22 to 0.9, and the hold phase was not checked.
     - minor
     - The stability row covers every OTA in both phases, and OTA4 has its own cell.
     - ``stability`` bench, 16 loops (four OTAs, differential and common mode, both phases),
       schematic: R9_FIGURES
   * - R10
     - The noise estimate left out the summer.
     - minor
     - The plan says 65 dB.
     - ``noise`` bench at tt, schematic, an estimate from .noise of the held phase plus
       sampled kT/C: R10_FIGURES
   * - R11
     - The power-up wait did not cover start-up, and a SAR cannot recover from a wrong early
       decision.
     - serious
     - The sequencer waits 256 cycles and ends at cycle 328.
     - ``startup`` bench, schematic: R11_FIGURES. The recorded power-up calibration: the
       model stage.
