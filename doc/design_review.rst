Litaf design review
===================

The plan was reviewed before any circuit was designed, against the specification alone.
Each finding below gives the failing case, its severity, the fix taken into the plan, and
the run that covers it. Figures name their run and their view. "Sign-off run" is ``signoff run`` inside
``bash .ci/run`` on a clean clone, 2026-12-22, 14:52. "Schematic" means the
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
       tt: the summing node moves -12.1 to +20.8 mV about VCMI and the tail stays at 0.370 to 0.395 V. ss_cold: -12.4 to +3.7 mV, tail 0.233 to 0.240 V, out of triode.
   * - R2
     - A 6-bit trim array straight on OTA4's summing node cuts its feedback factor to 0.16 or
       lower and multiplies its offset.
     - serious
     - The binary array of 2 x 2 um units couples through one series 5 x 5 um unit. This
       stage found that the series unit must also be switched off the summing node on ph1
       (``doc/failures/trim-charge-returned-on-ph1.md``).
     - ``stability`` bench, which holds the whole filter with its trim DAC in each phase:
       OTA4 margins 80.6 deg (phase 1) and 87.4 deg (phase 2) at tt in the sign-off run. ``trim_step`` bench at tt, schematic, held output at codes 0, 31, 32
       and 63: -47.23, -0.72, +0.72 and +47.23 mV (step 1.50 mV) in calibration mode with a 1 Vpp tone on the pins, the comparator deciding 0, 0, 1, 1.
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
     - ``stability`` bench at tt, schematic, OTA1 in phase 2: summing nodes 0.991 V (VCMI 1.000 V), outputs 0.898 V (VCMO 0.900 V), tail 0.374 V, fold nodes 1.503 V, sink drains 0.263 V, CMFB control 0.721 V against vbn 0.723 V, and vcn 1.007 V, vbp 1.114 V, vcp 0.953 V from the bias block (sign-off run).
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
     - ``stop`` bench at tt, schematic: 40.78 dB at tt, 40.79 at ss_cold and 40.94 at ff_hot (sign-off run) at 600 kHz. ``model.stop_min_db``: the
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
     - One passband run (161 cycles) at tt on one thread: 181 s wall (`signoff sim signoff/litaf.toml passband --corner tt`, with other runs sharing the machine). In the sign-off run inside ``bash .ci/run`` on a clean clone, the spec group took 407 s on 8 cores and the whole of CI 7.7 minutes.
   * - R9
     - One OTA cell sees feedback factors from 0.22 to 0.9, and the hold phase was not checked.
     - minor
     - The stability row covers every OTA in both phases, and OTA4 has its own cell.
     - ``stability`` bench, 16 loops (four OTAs, differential and common mode, both phases),
       schematic: least differential margin 65.6 deg at tt (OTA1, phase 2), 67.0 at ss_cold and 61.1 at ff_hot (OTA1, phase 1); least common-mode margin 90.0 deg (sign-off run).
   * - R10
     - The noise estimate left out the summer.
     - minor
     - The plan says 65 dB.
     - ``noise`` bench at tt, schematic, an estimate from .noise of the held phase plus
       sampled kT/C: 158 uV in band, SNR 67.0 dB at tt, 65.6 to 68.2 dB over the corners (sign-off run).
   * - R11
     - The power-up wait did not cover start-up, and a SAR cannot recover from a wrong early
       decision.
     - serious
     - The sequencer waits 256 cycles and ends at cycle 328.
     - ``startup`` bench, schematic: common modes within 20 mV 1 cycle after the ramp at tt and 21 at ss_cold; at ff_hot they hold 15 to 34 mV off and the row is open in ``signoff/pending``. The recorded power-up calibration: the
       model stage.
