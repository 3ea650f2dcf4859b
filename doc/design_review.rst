Litaf design review
===================

The plan was reviewed before any circuit was designed, against the specification alone,
and the first stage's circuits were reviewed again before the corner stage (R12 to R17). A
second review of the plan added R18, a review of the signed-off landing R19 to R24, and a
review of the amplifier landing R25 to R30. Each finding below gives the failing case, its
severity, the fix, and the run that covers it. Figures name their run and their view.

The runs are ``signoff sim signoff/litaf.toml BENCH --corner C`` on the circuits of this
stage, 2026-12-22 between 18:10 and 18:40 ("corner runs", one thread a run). The model stage
added "model runs" (the ``model`` bench at each corner, about 22:15) and "calibration runs"
(``calibration --corner C --samples 200``, between 22:36 and 23:00), on the same circuits. Block benches
ran with ``--samples 2``: two seeded mismatch draws, each holding many instances that draw
their own mismatch. "Schematic" means the transistor netlists of ``ip/`` with estimated wire
loads. In every whole-filter run the coefficient array is the ``caparray`` layout, extracted
with capacitance only in the same run ("extracted array"), and the other blocks are
schematic. The crossings of the ranges are in ``doc/crossings.md``.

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
     - ``summing_node`` bench (OTA4's summing-node common mode against VCMI and its tail
       voltage over the last of 24 cycles, 1 Vpp 100 kHz input), corner runs, extracted
       array. Summing node -4.9 to +18.4 mV about VCMI at tt, -0.9 to +8.2 mV at ss_cold,
       -12.5 to +28.2 mV at ff_hot. Tail 0.382 to 0.398 V at tt, 0.250 to 0.254 V at ss_cold
       (out of triode), 0.517 to 0.547 V at ff_hot.
   * - R2
     - A 6-bit trim array straight on OTA4's summing node cuts its feedback factor to 0.16
       or lower and multiplies its offset.
     - serious
     - The binary array of 2 x 2 um units couples through one series 5 x 5 um unit, switched
       off the summing node on ph1 (``doc/failures/trim-charge-returned-on-ph1.md``).
     - ``stability`` bench with the trim DAC on OTA4, corner runs: OTA4's least margin 87.6
       deg at tt (phase 2). ``trim_step`` bench, whole filter in calibration mode, read
       after 84 cycles: -46.76, -0.74, +0.70 and +46.73 mV at codes 0, 31, 32 and 63 at tt (mean step 1.484 mV), the comparator deciding 0 at code 31 and 1 at code 32, and -0.01 mV at code 31 with the half step (0.72 mV above code 31), where a decision either way is right.
   * - R3
     - 51 dB of OTA gain at a corner or at the peak of the swing fails the gain and THD
       rows.
     - serious
     - At least 60 dB over the whole +-0.26 V swing per side at every corner, 70 dB aimed at
       typical.
     - ``ota`` bench with the real ``bias`` and a bench-only DC path on the CMFB node,
       both OTAs drawn and extracted, ota runs of 2026-12-23 (no mismatch): least gain over
       the swing of both cells 70.2 dB at tt, 69.6 at ss_cold and 68.6 at ff_hot, and 63.0 dB
       at the ff_hot_lv crossing (1.62 V, 125 C) (``doc/failures/ota-gain-below-aim.md``,
       ``doc/failures/ota-gain-at-fast-hot-low-supply.md``). THD of a 1 Vpp 100 kHz tone with
       the OTAs and the array extracted: -82.6 dB at tt, -77.1 at ss_cold, -74.7 at ff_hot
       (``passband``).
   * - R4
     - The AC operating point of a switched-capacitor loop does not exist as drawn, so a
       margin printed from it can be that of an amplifier that is off.
     - serious
     - Every floating node gets a bench-only DC path with its pole far below crossover
       (``benches/probed_ota.inc`` says which), and the operating point is printed.
     - ``stability`` bench at tt, corner run, OTA1 in phase 2: summing nodes 0.990 V (VCMI
       1.000 V), outputs 0.891 V (VCMO 0.900 V), tail 0.377 V, fold nodes 1.416 V, sink
       drains 0.254 V, CMFB control 0.711 V, and vbn 0.723 V, vcn 1.007 V, vbp 1.120 V, vcp
       0.849 V from the bias block.
   * - R5
     - The SAR residual is one step, the latch offset was left out, and eight votes can tie.
     - serious
     - A half step during the search (R12), preamp gain of at least 20, nine votes a bit.
     - ``comparator`` bench, 32 preamp and latch pairs in each of two seeded draws with the
       filter's clock timing, schematic, corner runs: input-referred offset 0.12 mV sigma at tt, 0.15 at ss_cold and 0.21 at ff_hot, no pair beyond 0.56 mV, no wrong decision at +-0.75 mV (half a step) in any pair, and the least preamp gain 32.5, 31.8 and 25.3. The sequencer bench and the
       calibration bench below.

       ``sequencer`` bench (``signoff sim signoff/litaf.toml sequencer``, Icarus, the RTL
       around a behavioural loop): failures 0 over 358 calibrations, with offsets on a step
       edge and just under one step, a comparator that is wrong on 4 of every 9 decisions
       near the trip point, and ``cal`` and reset dropped mid-search; reset_unknowns 0. The
       planted fault (a vote counter one bit short, so 8 or 9 high votes wrap) gave 510
       failures.

       ``calibration`` bench (the draw's amplifiers, comparator and trim DAC on transistors
       with the extracted array, then the model with the RTL), 200 draws at each corner,
       calibration runs: worst output offset after calibration 1.45 mV at tt, 1.13 at ss_cold
       and 1.23 at ff_hot (at most 3), every draw in 328 cycles, with a stated
       comparator decision noise of 0.6 mV a decision.
   * - R6
     - The stopband claim began at the wrong frequency.
     - minor
     - The plan gives the 37 dB crossing (573 kHz) and the floor from 600 kHz apart.
     - ``stop`` bench, extracted array, corner runs: 40.64 dB at tt, 40.49 at ss_cold and
       40.70 at ff_hot at 600 kHz. ``model`` bench (model runs): least attenuation from
       600 kHz to 2 MHz 40.967 dB at tt, 40.963 at ss_cold and 40.983 at ff_hot, with the
       notch at 674 kHz.
   * - R7
     - MIM matching was said to be 0.56 % a unit.
     - not confirmed
     - None: the kit's model gives 0.09 % for a 5 x 5 um unit.
     - ``ratios`` bench of ``signoff/caparray.toml`` on the extracted array: worst
       coefficient ratio error 0.037 % (coefficient a), with every coupling onto a virtual
       ground counted. ``model`` bench with the extracted ratios and strays (model runs):
       ripple 0.2761 dB and least stopband attenuation 40.96 to 40.98 dB at the three
       corners, against 0.275 dB and 40.85 dB for the ideal unit counts; the model stays
       within 0.008 dB of the transistors at 200 kHz (``edge.model_delta_db``).
   * - R8
     - The CPU budget undercounted the whole-circuit runs.
     - minor
     - Each whole-circuit run is timed and held under 5 minutes on one thread.
     - See R17 for the passband run. One calibration draw (three block decks of 0.7, 2.2
       and 4.5 to 5.4 s, then the model and the RTL in Icarus in under a second) takes 7.3
       to 8.6 s on one thread; 200 draws took 334 s at tt with five at a time (calibration
       runs). ``bash .ci/run`` on a clean clone, with the 600 draws, the three planted
       faults and the flow, took 21 min 21 s on 8 cores (the README's sign-off run).
   * - R9
     - One OTA cell sees feedback factors from 0.22 to 0.9, and the hold phase was not
       checked.
     - minor
     - The stability row covers every OTA in both phases, and OTA4 has its own cell.
     - ``stability`` bench, 16 loops (four OTAs, differential and common mode, both phases),
       extracted array, corner runs: least differential margin 76.0 deg at tt, 80.5 at
       ss_cold, 72.6 at ff_hot; least common-mode margin 89.9, 88.3 and 90.1 deg.
   * - R10
     - The noise estimate left out the summer.
     - minor
     - The plan says 65 dB.
     - ``noise`` bench, an estimate from .noise of the held phase plus sampled kT/C,
       extracted array, corner runs: 162 uV in band and an SNR of 66.8 dB at tt, 68.0 dB at
       ss_cold, 65.3 dB at ff_hot.
   * - R11
     - The power-up wait did not cover start-up, and a SAR cannot recover from a wrong early
       decision.
     - serious
     - The sequencer waits 256 cycles and ends at cycle 328.
     - ``startup`` bench, extracted array, corner runs: every OTA output common mode within
       20 mV of VCMO 8 cycles after the 10 us ramp at tt, 6 at ss_cold and 6 at ff_hot
       (``doc/failures/cmfb-output-common-mode.md``, third attempt).

       Recorded power-up calibration (``make powerup``, whole filter on transistors with the
       extracted array and the RTL in d_cosim, 10 us supply ramp, ``doc/powerup.md``): done
       at cycle 328 at tt with +0.70 mV left (code 32), and at cycle 328 at ss_cold with -0.64 mV left (code 31). The calibration bench starts
       the model from a random state of each accumulator (uniform over +-0.5 V) and ended
       every one of its 600 draws at cycle 328.
   * - R12
     - The half-size trim capacitor can't be drawn: the LSB is already the kit generator's
       smallest MIM, and the IP had no port for it.
     - serious
     - One more 2 x 2 um unit a side, at VCMO on ph1 and, on ph2, at the trim tap when
       ``half`` is high. The taps sit equally either side of VCMO, so the unit adds exactly
       half a step.
     - ``trim`` bench (the summer with the real trim DAC, bias and the extracted array),
       corner runs: half step 0.74 to 0.76 mV at tt, 0.66 to 0.67 at ss_cold and 0.80 to 0.81 at ff_hot, 0.51 to 0.54 of the middle step (1.42, 1.23 and 1.58 mV) and about 0.5 of the mean step (1.49, 1.36 and 1.61 to 1.63 mV). Range +-47.0 mV at tt and +-42.7 mV at ss_cold.
   * - R13
     - The preamp was over-neutralised and the ph1e hold switch's charge was not auto-
       zeroed, so the comparator's offset exceeded 0.3 mV sigma.
     - serious
     - The latch decides at the fall of ph1e while the preamp still tracks, and is reset
       while the preamp outputs are clamped; neutralisation under Cgd
       (``doc/failures/comparator-offset-not-auto-zeroed.md``).
     - See R5.
   * - R14
     - Block figures existed only at tt, from decks with their own kit path and ideal bias.
     - serious
     - The ``ota``, ``bias``, ``comparator`` and ``trim`` benches in ``signoff/litaf.toml``
       run at every corner with the real bias block and ladder and the filter's clock
       timing, and print their figures for the model stage.
     - Corner runs of the four benches (R3, R5, R12). The trim bench now shows the middle-
       code compression (``doc/failures/trim-mid-step-compression.md``).
   * - R15
     - Switch charge shifted the output common modes with the corner.
     - moderate
     - The CMFB switch halves are sized for equal gate charge from the kit's models and the
       bottom-plate switches are transmission gates; the comments were corrected. The
       transmission gates keep their sizes, because their charge moves only the summing-node
       common mode.
     - R11's start-up figures, which hold at every corner.
   * - R16
     - The trim units had their bottom plates on the floating common plate, and the trim
       bench read 12 cycles after the operating point.
     - minor
     - Top plates on the common plate and on the summing-node side; ``trim_step`` reads
       after 84 cycles.
     - R2's ``trim_step`` figures.
   * - R17
     - The whole-circuit transient was slower than its budget.
     - moderate
     - The tone, start-up, trim and offset benches use KLU and let internal steps reach 10
       ns between the clock edges while keeping the 2 ns print step for the record.
     - One ``passband`` run at tt on one thread, ``signoff sim signoff/litaf.toml passband
       --corner tt``, on the first stage's circuits with the schematic array, with other
       runs on the machine: 182 s with the first stage's 2 ns step, 111 s with the 10 ns
       cap, 91 s with KLU as well. The gain moved by 0.0009 dB (-0.30302 to -0.30391 dB)
       and the 200 kHz gain by under 0.001 dB (-0.17135 dB against the sign-off run's
       -0.172). THD moved from -70.1 to -69.2 dB, and to -70.9 dB with a 5 ns cap: it moves
       either way with the step, so we take it as the integration's floor at that level.
   * - R18
     - The gain at 200 kHz and the attenuation at 600 kHz could pass on the schematic array
       while the drawn array missed them (6.4 fF across Cb2 alone takes the 600 kHz
       attenuation to about 36.3 dB).
     - serious
     - Every whole-filter bench simulates the ``caparray`` layout extracted in the same run
       (its ``layout`` key in ``signoff/litaf.toml``), and ``make check`` draws the layout
       first. A missing layout fails the bench.
     - ``edge`` and ``stop`` benches, extracted array, corner runs: -0.168, -0.158 and
       -0.173 dB at 200 kHz and 40.64, 40.49 and 40.70 dB at 600 kHz (tt, ss_cold, ff_hot).
       On a clone without the drawn array, ``signoff sim`` ended with "layout of caparray:
       there is no file build/layout/caparray.gds" and exit 1.
   * - R19
     - The trim DAC's draw deck settled 6 cycles from an operating point that gmin stepping
       had forced, held each code one cycle and corrected every reading by a decay of one
       half a cycle. The node still moving was OTA4's summing-node pair, which has no DC
       path and started 0.22 V off. At ff_rc_high the ``trim`` bench gave a middle step of
       1.14 mV and a half step of 0.42 mV in one draw.
     - moderate
     - The draw deck starts inside ph1 with the summing nodes at vcmi, settles 14 cycles,
       holds each code two cycles and reads the last, with no assumed decay, and reads full
       scale; the draw fails where the six bits miss it by more than 2 %. The crossing's
       steps were the ``trim`` bench's tolerance (reltol 1e-3 let the held output wander by
       several tenths of a mV), and the bench now runs at 1e-4
       (``doc/failures/trim-draw-summing-node-and-tolerance.md``). With the amplifiers
       extracted, the draw deck's own reltol of 2e-3 failed that check in one draw of 200 at
       tt (two steps 0.8 mV high), so it runs at 1e-3, which reads that draw within 0.03 mV
       of 1e-4.
     - ``calibration`` bench at each corner (2026-12-23, 03:19 to 03:21, extracted array):
       the bits of every draw 0.37 to 1.14 % over full scale. ``trim`` bench at the crossings
       (``signoff sim benches/crossings/crossings.toml trim --corner C --samples 2``,
       2026-12-23 about 02:35, extracted array): middle step 1.547 to 1.564 mV and half step
       0.796 to 0.801 mV at ff_rc_high, 1.403 to 1.413 and 0.730 to 0.737 mV at
       tt_r_high_c_low. Latch clock runs of ``trim``: half step over the middle step 0.51 to
       0.55 at the three corners.
   * - R20
     - The calibration bench took the comparator's decision noise as a stated 0.6 mV rms a
       decision, with no simulation behind it.
     - moderate
     - Each draw runs a ``.noise`` deck (without KLU) of the summer held in ph2 and of the
       tracking preamplifier, and adds the kT/C that the summer samples on ph1, all referred
       to w and summed in power, as an estimate
       (``doc/failures/comparator-decision-noise-stated.md``).
     - ``calibration`` bench, four draws at tt and two at ss_cold and ff_hot (2026-12-23,
       03:19 to 03:21, schematic blocks with the extracted array): 0.550 to 0.559 mV at tt
       (0.388 kT/C, 0.318 to 0.331 held in ph2, 0.227 to 0.229 preamplifier), 0.561 to
       0.569 mV at ss_cold and 0.645 to 0.647 mV at ff_hot. At tt every draw ended within
       1.03 mV after 328 cycles.
   * - R21
     - The latch clock NOR3(p1e, p2, calb) was also high in the gap after ph2, so the latch
       decided on the freshly auto-zeroed preamplifier, ``cmp`` held that through ph1, and
       its kick (7.3 mV at the latch, 0.23 mV at the input in one pair) landed on the
       floating plates, to be taken back only by the reset. One pair of 64 decided wrong at
       0.75 mV at tt_r_low_c_high; that decision was the transient's (default reltol).
     - serious
     - A flag set by ph1 and cleared by ph2 gates the latch clock, so the latch evaluates
       once a cycle, from the fall of ph1e to the rise of ph2, and ``cmp`` holds until the
       next decision (``doc/failures/latch-evaluates-in-the-gap.md``). The ``comparator``
       bench runs at reltol 1e-4 and counts every decision at half a step or more.
     - Latch clock runs of ``comparator`` at reltol 1e-4 (2026-12-23, 03:19 to 04:11,
       schematic), with the crossing (``signoff sim benches/crossings/crossings.toml
       comparator --corner tt_r_low_c_high --samples 2``): no wrong decision in 1408 at
       each, offset 0.161, 0.149 and 0.221 mV sigma at tt, ss_cold and ff_hot and
       0.161 mV at the crossing. The crossing's pair, rerun on the old netlist at 1e-4:
       every level right, trip point -0.31 mV.

   * - R22
     - The model was optimistic in the stopband: 40.99 dB at 600 kHz at tt against 40.64 dB
       from the transistors, while the two agreed within 0.0005 dB at 200 kHz. The
       stopband row is judged on the model.
     - moderate
     - The ``stop`` bench now runs the model beside the transistors and prints their
       difference at 600 kHz (``model_delta_db``), held by the project's row
       ``model_stop_agreement`` at 0.05 dB. Scratch runs with ideal and mixed switches
       trace the gap to the right-plate switches' channel charge, which splits between the
       summing node and the plate by the left-plate switch's signal-dependent on-resistance,
       plus about 0.08 dB from array couplings and 0.06 dB from settling
       (``doc/failures/model-stopband-gap.md``). Three attempts did not close it, so the row
       stays open.
     - ``stop``, ``edge`` and ``model`` runs of 2026-12-23 (03:22 to 03:41), extracted array
       and amplifiers: 600 kHz differences 0.207, 0.363 and 0.189 dB (tt, ss_cold, ff_hot),
       missed; at 200 kHz 0.005, 0.004 and 0.005 dB; at 100 kHz 0.011, 0.006 and 0.010 dB.
   * - R23
     - The OTA gain missed its 60 dB floor at the ff_hot_lv crossing (56.5 to 57.7 dB) and
       its 70 dB aim at tt (65 dB).
     - moderate
     - The PMOS side limited the output resistance. Top sources 38/2 and PMOS cascodes
       56/1.25 (twice for ``ota_sum``), the bias replica and vcp resistor to match, and 25 x
       25 um load capacitors for the drawn fold-node wiring
       (``doc/failures/ota-gain-below-aim.md``, ``doc/failures/ota-phase-margin-drawn.md``).
     - ``ota`` runs of 2026-12-23, extracted OTAs: 70.2, 69.6 and 68.6 dB at tt, ss_cold and
       ff_hot, 63.0 dB at ff_hot_lv; ``stability``: 67.7, 73.0 and 65.4 deg; ``passband`` power
       0.947 mW at tt (runs of 03:22 to 03:41).
   * - R24
     - Smaller defects: the per-draw OTA deck held each CMFB static behind a behavioural
       control path; the main job's table called every figure schematic; the ratio row
       counted wiring only; a trim DAC comment counted 21 ladder units; the bias replica's
       comments named the wrong current.
     - minor
     - ``benches/ota_cmfb.sp`` runs each amplifier in a capacitive stage twice, with its
       CMFB clocked by ``clkdrv`` and held as in the per-draw deck, and prints the gain
       difference. ``tools/response.tcl`` names the extracted cells from the configuration.
       The ratio bench prints each ratio's error under 1 % per 100 um in x and in y from the
       unit centres of the drawn cell. The comments are corrected; the replica sink stays
       0.88 um wide, for the reason now in its comment.
     - ``ota_cmfb`` at tt, ss_cold and ff_hot (2026-12-23, 03:22 to 03:41, extracted OTAs and
       CMFB cells): clocked minus held -0.04, -0.02 and +0.05 dB for ``ota`` and -0.08,
       -0.04 and +0.10 dB for ``ota_sum``, within 0.1 dB of gains near 70 dB, so the deck keeps
       the held CMFB. Ratio bench, extracted array: every gradient error 0.000000 %, since
       each group shares its half's centroid.
   * - R25
     - The per-draw trim check failed a draw only when the six bits' sum missed full scale by
       more than 2 %, a window of 1.88 mV at tt, so a dead LSB, an LSB or bit 1 at half size,
       or bit 0 at 2.38 mV all passed. The test named for a halved bit halved bit 4.
     - serious
     - ``blocks::check_trim`` checks each step against twice the one below (within 3 %), the
       half step against half of bit 0 (within 10 %), the sum's excess over full scale (0 to
       1.6 %) and the sign of every step, with cases for bit 0 dead, bit 0 halved, bit 1
       halved, bit 0 0.85 mV high, a doubled half step, too much excess and the worst ratio
       picked in both orders (``doc/calibration-draw.md``).
     - 60 draws of the per-draw trim deck (``calibration --corner C --samples 20``,
       2026-12-23 09:17 to 09:24, extracted array and amplifiers): step ratios 0.981 to
       1.009, half step 1.004 to 1.038 of half of bit 0, excess 0.25 to 1.17 %. In 150 draws
       of the earlier deck the old check passed tt draw 97, whose bit 0 read 1.714 mV against
       1.542 mV at reltol 1e-4.
   * - R26
     - ``crossing_ota_gain`` left the pending list on a schematic run, and the amplifier
       rows ran only at the three corners, so fast and hot at 1.62 V was never judged on the
       drawn OTAs.
     - moderate
     - Every row of ``signoff/amplifiers.toml`` also runs at the other supply of each corner
       (``at = {vdd = [1.62, 1.98]}``).
     - ``signoff run signoff/amplifiers.toml`` (2026-12-23 08:22, extracted cells, with the
       mirrored OTA tracks of R30): least gain 62.98 dB at ff_hot and 1.62 V, 69.64 dB at
       ss_cold and 1.62 V, 72.38 dB at ss_cold and 1.98 V; CMFB output common mode at most
       13.46 mV (``cmfb``, ff_hot, 1.62 V) against 20 mV. ``SIGNOFF PASS amplifiers``.
   * - R27
     - The stopband gap's cause was a charge per branch, which its own regression
       contradicted with a term of f2 in f1.
     - moderate
     - Two causes, found by scratch runs that cut one coupling each: Ca's top plate faces
       the summer's CF4' and C4a input plates in the drawn array (1.34 and 0.78 fF a side),
       which the model had counted as facing a quiet net, and Ca sampled the input 0.19 to
       0.91 ns later than Cb2 through switches of the same size. The model counts the two
       couplings (``ps1w``, ``ps1f``, read from the extracted array), and Cb2's input and
       ph1 right-plate switches are narrower (``tgate_cb2``, ``tgate_cb2_plate``). The stop
       bench also prints the 1 MHz difference (``doc/failures/model-stopband-gap.md``).
     - ``stop`` at each corner (2026-12-23 09:34 to 09:40, extracted array and amplifiers,
       and the model): model minus transistors -0.021, -0.006 and +0.000 dB at 600 kHz and
       0.069, 0.020 and 0.126 dB at 1 MHz (tt, ss_cold, ff_hot). With the model's term taken
       out and the input's slope in the regression, the f2 term in f1 is 1.2e-5 of the input.
   * - R28
     - The decision noise left out the accumulators' noise on w, which is low-pass and
       correlated over the 9 votes of a bit, while the model drew independent noise for every
       decision.
     - moderate
     - The noise deck holds the whole filter in ph2 in every draw and senses the charge each
       accumulator keeps. The estimate has a white part (the summer's kT/C, w held in ph2,
       the preamplifier) and a low-pass part (each state's new charge carried to w by its
       response), and the model adds a first-order noise state for the low-pass part, whose
       pole keeps the variance of a vote's mean
       (``doc/failures/decision-noise-without-accumulators.md``).
     - ``calibration`` runs of 2026-12-23 08:59 to 09:02 (8 draws at tt, 4 at ss_cold and
       ff_hot, extracted array and amplifiers): white 0.540 to 0.655 mV, low-pass 0.236 to
       0.308 mV rms. Three of 16 draws end 0.7 to 1.4 mV further out than with the white
       part alone. The sign-off run's 200 draws at each corner use the two parts.
   * - R29
     - The only power-up calibration on transistors predated the OTA change, the drawn
       cells and the latch flag.
     - moderate
     - ``make powerup`` takes its corner, and was run again at tt and ss_cold on the
       present circuit (``doc/powerup.md``).
     - ``signoff sim benches/powerup/powerup.toml powerup --corner C`` (2026-12-23 10:13, on
       commit 5aee5ba, extracted array and amplifiers, RTL in d_cosim): done at cycle 328 at
       both corners, code 32 with -0.743 mV before and +0.691 mV after at tt, code 31 with
       -0.648 mV at ss_cold, each within half a step; 7 min 51 s and 7 min 49 s on one thread.
   * - R30
     - Smaller defects: the OTA layout put side 2's tracks after the shared nets, so f2's
       stubs carried 28 um more metal 1 than f1's (56 um in ``ota_sum``) and outp 8 um more
       than outn; the block runs were dated to a circuit they did not run; the bias current
       and OTA4 offset budgets were not in the pending list; the latch flag was set by p1
       while p1e held the latch clock low.
     - minor
     - Each side net's track now sits beside its mirror, with the pair order swapped in the
       rows that balance every pair's stubs (``layout/ota.tcl``). The block runs were run
       again on the present circuit and dated. ``bias_current`` and ``ota4_offset`` are in
       ``signoff/pending``. The flag is set by p1e (``ip/clkdrv.spice``).
     - Stub lengths from the drawing script: f1 and f2 58.1 um each in ``ota`` (116.2 um in
       ``ota_sum``), outp and outn 45.0 um, inp and inn 13.9 um, s1 and s2 29.0 um. Extracted
       wiring (``signoff run signoff/amplifiers.toml``, 08:22): f1 90.27 and f2 90.70 fF,
       outp 104.07 and outn 103.66 fF in ``ota``. ``comparator`` and ``trim`` at each corner
       with two draws (08:51 to 09:09, the present latch flag and OTA layout): 0 wrong
       decisions of 1408 at half a step or more at every corner.
   * - R31
     - The SDC let ``cmp`` settle 50 ns before the ph2 rise, against 6.53 ns.
     - minor
     - ``cmp``'s input delays follow the latch clock and decision time.
     - ``cmp_timing``, every corner: least margin 0.53 ns. Flow setup slack 2.30 ns.
