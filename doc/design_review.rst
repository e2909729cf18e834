Design review findings
======================

This table carries the findings R1 to R20 of the document "Design review of
the buffer architecture". R1 to R9 come from its first part, R10 to R14 from
its section "Review of revision 2", and R15 to R20 from its section "Third
round: the circuit as built, the optimiser, the offset and the CI budget". For
each finding we give its severity as the review grades it, the failing case,
the fix as this project carries it or the reason for none, and the test or run
that covers it. We write "covers" only where the test or run checks the
finding's own case, and "in part" with the part it checks. Where nothing
covers a finding yet, we name the part that will and its row in
``signoff/pending``.

Two runs recur in the table.

- The whole run is ``signoff run signoff/buffer_50p.toml`` on the working tree
  of 082930f, on the extracted netlist at all 15 corners. doc/benches.md gives
  its figures.
- The cases run is ``tahsize cases buffer_50p`` at 8b2530f, the topology
  study's case decks on the schematic at all 15 corners. It wrote
  study/design/buffer_50p/results.md.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 28 32

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Copies at L = 0.15 um with 1.35 V across them pass 8.4 times their
       W/L share at tt_27 and 26 times at ff_85, so the detector never turns
       off.
     - Every rest current is read from the device tables at the device's own
       length and drain voltage. The comparators' on-side copies, the plan's
       M8, are drawn at L = 2 um.
     - ``tests/test_equations.py::test_short_copy_at_its_own_drain_voltage``
       covers it with a pfet copy of L = 0.15 um at 1.35 V at tt_27 and
       ff_85, and
       ``tests/test_equations.py::test_output_rest_current_at_short_lengths``
       with MN, MCN, MRC and MRN at L = 0.15 um at ff_85.
   * - R2
     - serious
     - With diode loads the NMOS pair keeps 26 mV across it at IN = 1.65 V
       and tt_27, and follower_error fails at every cold corner.
     - The upper half folds into pfet diodes whose gates sit one nfet VGS
       below their drains, so A and C stay near VDD. The equations hold the
       margin on A at 1.65 V and on E at 0.15 V.
     - The row follower_error of the whole run covers the case, 2.40 mV at
       worst at sf_85. ``tests/test_equations.py::test_headroom`` compares the
       margins with simulation at tt_27 and ff_85 only, and
       ``tests/test_start.py::test_committed_start_is_fresh_and_meets_its_bounds``
       holds them at all 15 corners for the start points only. The upper
       loads keep 73.5 mV at fs_85 in the cases run, pending
       tahsize:circuit:upper_load_room. The load study stands in
       tahsize:tool:load_study.
   * - R3
     - serious
     - With one pair starved the follower error is 0.35 V over A1, and an A1
       that meets 5 mV lets iq_mismatch fail.
     - The class-AB control of revision 2 fixes the output rest current, and
       the equations carry the single-pair error at the range ends.
     - The rows follower_error, iq_mismatch and iq_mismatch_every_corner of
       the whole run cover the case, all met.
       ``tests/test_equations.py::test_single_pair_error`` and
       ``tests/test_benches.py::test_follower_error_against_the_single_pair_equation``
       check the equation at tt_27, ff_85 and sf_85. Its miss at fs_85 stands
       in tahsize:tool:equations, and the optimiser's check at 0.15, 0.2, 1.6
       and 1.65 V in tahsize:tool:optimiser.
   * - R4
     - serious
     - At IN = 0.2 V the starved output stage leaves about 5 degrees of phase
       margin at tt_27.
     - The equations compute the loop at each probe level with the starved
       half's output current. The start points size CCA + CCB at the largest
       gm1 / gm_out over the row's levels.
     - The row phase_margin of the whole run covers the case at 0.2, 0.65,
       0.7, 1.0 and 1.6 V, 45.67 deg at worst at 0.65 V and sf_m40.
       ``tests/test_loopgain.py::test_probe_against_closed_loop_and_overshoot``
       checks the probe at 0.2 V and fs_m40.
       ``tests/test_loopgain.py::test_a_loop_of_the_wrong_sense_fails``,
       ``tests/test_loopgain.py::test_out_away_from_in_fails`` and
       ``tests/test_loopgain.py::test_fingers_unequal_to_the_sizing_fail``
       check that the bench refuses a loop of the wrong sense, OUT away from
       IN and a partial opening.
       ``tests/test_loopgain.py::test_unity_gain_frequency_against_the_equations``
       covers the equation in part, its crossover but not its margin. The
       margin reads 4 to 19 degrees high, pending tahsize:tool:equations.
   * - R5
     - serious
     - Three designs, the faults and a Monte Carlo replay need about 1,600
       ngspice starts, 52 minutes on two cores.
     - The mismatch bench loops its 40 seeds in one ngspice process a corner.
       The replay and the parallel runs of three designs are not built.
     - The whole run covers the count for one design, 411 ngspice starts in
       13 min 19 s of wall time on 8 cores. The budget of three designs
       passes to R20.
   * - R6
     - serious
     - With M8b's drain open the falling edge still slews at 6 to 7 V/us, so
       slew_fall misses the fault.
     - The step bench prints boost_rise and boost_fall, each held at 10 or
       more. The fault names boost_fall, and a second entry names lvs.
     - ``tests/test_m8b_open.py::test_boost_fall_drops_below_its_row_with_the_drain_open``
       covers the case on the schematic, 7.40 at tt_27 and 7.43 at sf_m40,
       and ``tests/test_m8b_open.py::test_clean_netlist_meets_the_row`` the
       sound netlist. Both rows are met in the whole run. The [[fault]]
       entries stand in tahsize:fault:m8b_drain_open.
   * - R7
     - moderate
     - The swap_edges patch changes a template that CI never runs, so the
       replay passes.
     - The replay re-evaluates the committed sizing in CI through tahsize's
       own templates, reader and corner reduction.
     - Covers. ``tests/test_replay.py`` re-evaluates the committed sizing in
       CI at tt_27 and at the two corners where the record's slews differ
       most, and the [[fault]] entry swap_edges patches the step template
       and names
       ``tests/test_replay.py::test_step_template_without_allowance_matches_the_schematic_step_bench``.
   * - R8
     - moderate
     - Two independent sets of 40 samples meet 0.5 mV on the offset only
       about 30 % of the time.
     - Statistics of 40 samples are compared within a band set by the sample
       count, and the optimiser asks a second, disjoint seed set to pass.
     - In part. The replay compares the samples as statistics, the mean
       within 3 sigma / sqrt(40) plus 0.5 mV and sigma within 35 %, in
       ``tests/test_replay.py``. The second, disjoint seed set belongs to the
       optimiser, which stands in tahsize:tool:optimiser.
   * - R9
     - moderate
     - Benches that name buffer_50p void the other designs' runs, and no
       probe level fell in the cold overlap of 0.59 to 0.69 V.
     - signoff refuses the wrapper dut, so each bench names its cell. The
       phase_margin row holds 0.65 V, and the loopgain bench prints ugf_hz
       and sweeps from 0.01 Hz.
     - In part. ``tests/test_benches.py::test_benches_instantiate_the_cell_with_its_ports``
       checks that each bench names the configuration's cell, and
       ``tests/test_loopgain.py::test_a_loop_below_unity_from_the_start_fails``
       that the bench fails on a loop below unity at its lowest frequency.
       The whole run finds its worst margin at 0.65 V. The wrapper stands in
       tahsize:wrapper:dut, the other designs in tahsize:design:buffer_20p and
       tahsize:design:buffer_200p, the overlap centre in
       tahsize:tool:optimiser.
   * - R10
     - serious
     - A rising path biased by GP - B carries 26 % of MCN's rest current at
       ff_85 and too little to slew at ss_m40.
     - The rising path is the fold's second branch, the NMOS pair's
       difference current into B, zero at rest.
     - In part, the cases run. MCN keeps 153 mV at ss_m40 against 80.4 mV,
       and the 1.6 to 1.0 V step slews at 2.31 V/us at worst. The rising
       path's copy error is 2.73 % of MCN's current at ff_85 against 1 %,
       pending tahsize:circuit:class_ab. Extracted, the step misses at 9
       corners, pending buffer_50p:spec:slew_small_fall.
   * - R11
     - serious
     - A 0.2 to 0.4 V step at ss_m40 fires no detector and slews at
       0.2 V/us.
     - Each pair's comparators sense its own currents and boost its own
       tail, so every pair that slews is boosted.
     - The rows slew_small_rise and slew_small_fall of the whole run cover
       the case and miss, 0.148 V/us at ss_m40 and 0.433 V/us at fs_85.
       Pending buffer_50p:spec:slew_small_rise and
       buffer_50p:spec:slew_small_fall.
   * - R12
     - serious
     - A looping mismatch deck under ``signoff sim`` reports the
       zero-mismatch value 40 times at 14 of 15 corners.
     - benches/mismatch.py runs 40 fixed seeds in one ngspice process on the
       corner's mismatch section of the kit, and fails unless the 40 values
       differ.
     - ``tests/test_mismatch.py::test_bad_output_fails_with_one_line`` and
       ``tests/test_mismatch.py::test_bench_draws_forty_different_samples_at_tt_27``
       cover the case, and the whole run holds the bench's three rows at all
       15 corners. Its offset rows miss, pending
       buffer_50p:spec:offset_low_every_corner and
       buffer_50p:spec:offset_high_every_corner.
   * - R13
     - moderate
     - M8b's gate sits at VGS of MN, so its rest current is a fixed share of
       MN's that the tail formula misses.
     - None needed. In fold_pair no device but MN has its gate on B, and the
       detectors' rest current is the comparators' copy current.
     - ``tests/test_equations.py::test_detector_ratio_bounds_the_simulated_one``
       bounds that rest current above simulation at tt_27 and ff_85.
   * - R14
     - moderate
     - With MSA fed from IBP and MSB from IBN, each percent of ratio error
       gives 0.66 mV of offset.
     - MSA and MSB are both fed from IBP, MSB through MSP and MSN.
     - The case ``tests/cases/offset/ibn_ratio.sp`` runs the offset bench's
       conditions on the extracted netlist at tt_27 with IBN alone scaled by
       0.9 and 1.1. The offset moves by 0.038 mV at most over IN = 0.2, 0.9
       and 1.6 V, against 6.6 mV for review R14's arrangement, as the
       section "The bias ratio case" of the note "Benches of the
       specification" gives. The cases run keeps the follower error within
       2.42 mV at all 15 corners with the same scaling, and
       ``tests/test_topology_cases.py::test_every_bound_is_met_at_tt_27``
       holds that sweep at tt_27. The case runs outside CI.
   * - R15
     - serious
     - M4a four times wider moves the supply current only from 6.10 to
       6.38 uA at tt_27, so a fault naming spec:iq goes uncaught.
     - The M4a patch is caught by spec:follower_error, and an upper
       comparator's on-side copy widened past its holding ratio is caught by
       spec:iq.
     - Not built. The fault entries m4a_widened and m8a_on_at_rest stand in
       tahsize:fault:m4a_widened and tahsize:fault:m8a_on_at_rest.
   * - R16
     - serious
     - With a wiring allowance the small rising step slews at 0.246 against
       2.93 V/us on the schematic, so a 3 % replay fails a sound sizing.
     - The replay has two legs, the allowance off against the schematic
       benches within 3 % and on against the extracted figures within a
       recorded tolerance.
     - Covers. ``tests/test_replay.py`` holds the templates without the
       allowance to ``signoff sim --schematic`` within 3 % and with it to the
       whole run's extracted figures within the tolerances of
       tests/cases/replay/extracted_tolerance.toml. The note "Batch
       simulation and replay" gives the figures.
   * - R17
     - serious
     - buffer_200p in buffer_50p's step bench does not settle in its hold,
       which voids its slew and boost rows at three corners.
     - Holds and stop times are a per-design parameter of the script that
       types out each design's decks, and settling stands in a deck of its
       own.
     - In part. The locked rows read step.settle_rise and step.settle_fall,
       so the settling figures stay in benches/step.sp as measures that
       nothing else uses, in the bench's may_fail, which the review's
       corrections after the crossing study accept in place of a deck of its
       own.
       ``tests/test_benches.py::test_a_step_that_does_not_settle_voids_only_the_settling_rows``
       covers that half on the schematic at tt_27. The per-design decks and
       buffer_200p's step bench stand in tahsize:design:buffer_200p.
   * - R18
     - serious
     - The offset sigma at 0.2 V must fall from 3.82 to about 2.2 mV, and the
       class-AB bias adds 1.25 to 1.78 mV that the plan left out.
     - A per-corner target from the zero-mismatch offset, and a fifth term
       for MSA, MSP, MSN and MSB, compared with a regression over samples.
     - In part. The whole run shows the case, the offset rows missed at
       0.2 V with a sigma of 3.2 to 4.0 mV. ``equations.control_offset_sigma``
       gives the term of the four sources, 1.091 mV at tt_27, and
       ``tests/test_regression.py`` holds it to a regression over seeds 1 to
       480 at tt_27 (0.946 mV) within a factor of 1.5, and its slope to a
       current injected into B within 10 %. The regression over seeds 1 to
       120 misses by 1.99 times and stands as a listed miss. The note "Hand
       equations of revision 2", section "Offset of the class-AB sources",
       gives the runs. The optimiser screens each candidate's sigma against
       10 mV / 3 with its measured error, holds the mismatch rows at every
       corner of stage 3, and runs the second seed set on its chosen sizing.
       Pending
       buffer_50p:spec:offset, buffer_50p:spec:offset_low_every_corner and
       buffer_50p:spec:offset_high_every_corner, for the sizing of the next
       issue.
   * - R19
     - serious
     - With one objective a row, 40 to 100 sizings reach stage 3 at about
       37 CPU-minutes each.
     - Every row is a constraint, with three objectives, four feasible
       sizings to stage 3 and the second seed set on the chosen one only.
     - Covers. ``tahsize size`` takes every row and condition as a pymoo
       constraint with three objectives, sends the finalists of the last
       population that ran through stage 2 to stage 3, four in the committed
       run, and runs the second seed set on the chosen one only. The run
       record designs/buffer_50p/sized/record.toml gives each stage's count
       and CPU time. ``tests/test_optimise.py`` checks the ranking, the
       finalists and the front, and the note "The optimiser" gives the run.
   * - R20
     - minor
     - Three designs need about 291 CPU-minutes before the faults, the
       replay and the longer holds are counted.
     - A budget of 60 CPU-minutes a design counting all of them, pytest
       beside signoff, and the three designs' runs at the same time.
     - Not met. The review's corrections set 110 CPU-minutes for all of CI,
       about 28 of them for each buffer's signoff run. The whole ``.ci/run``
       of buffer_50p, its only design so far, took 99.1 CPU-minutes and
       50 min 30 s of wall time on 2 cores of an idle machine, on a clean
       clone of c2c9a80 with the replay test, where a clean clone of 4d6f098
       took 57.7 CPU-minutes, and 81.0 CPU-minutes and 41 min 24 s on a
       clean clone of 1ed5acd with the optimiser's tests. Its twelve
       benches took 47.8 CPU-minutes and the replay test 15.3. Three
       designs at that rate would not fit,
       pending tahsize:budget:buffer_cpu.
       The README's table gives each bench.

Repairs after the review of the benches and crossings
------------------------------------------------------

A review of the project's work on the benches, the mismatch bench and the
crossings listed defects that the batch simulation would inherit. Three of
the repairs move figures, and the table gives what moved, the case that
shows it and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 28 34

   * - repair
     - failing case
     - fix
     - covered by
   * - junctions
     - The written subcircuits carried W and L alone, so every schematic
       figure left out the drain and source junctions that the extracted
       netlist carries.
     - Each finger carries AD, AS, PD and PS as Magic's generator draws its
       unit, with a strip between two fingers split between them. LVS stays
       clean. ``tahsize cases buffer_50p -j 3`` and ``tahsize study`` of the
       four candidates ran again on the new subcircuits, in the working tree
       over 5bd67c8 with this change, against the committed results of
       8b2530f and of the first study run. In the cases run
       the full fall slows from 5.61 to 4.58 V/us at tt_27 and from 5.91 to
       4.81 V/us at ff_27, its worst falls from 4.47 V/us at ss_85 to
       4.33 V/us at sf_85, the least small rise falls from 0.571 to
       0.490 V/us at fs_m40, and the small rise at sf_m40 falls from 3.04 to
       1.09 V/us. The largest supply current at the end of the high hold
       moves by up to 9 % at one corner, and the follower, headroom and
       power-up figures by less
       than 1 %. In the study's run fold_pair cycles after power-up at
       ss_m40, 176 mV peak to peak, as the note "Topology study of revision
       2" says.
     - ``tests/test_netlist.py`` compares every finger of buffer_50p with the
       netlist that ``signoff extract`` writes from the built layout within
       5 %, and the committed subcircuits must be fresh.
   * - time step
     - The step and smallstep benches read slew with steps of 20 ns, which
       read the small fall up to 4.3 % low at tt_27.
     - The step bench steps at 5 ns and the smallstep bench at 10 ns, the
       largest steps that read every figure within 0.5 % of steps of 5 ns
       at tt_27, ss_m40 and ff_85, as the section "Steps of the step and
       smallstep benches" of the note "Benches of the specification" gives.
       The small fall now misses 2 V/us at 6 corners where it missed at 9.
     - The rows of the whole run. ``tests/test_slewgain.py`` holds the
       slewgain bench's boosted fall within 1 % of steps of 5 ns at tt_27.
   * - corner limits
     - The corner reduction read buffer_50p's locked limits for every
       design, so pointing it at buffer_20p's left every test green.
     - Each design reads its corners and rows from its own configuration and
       the limits files that it includes, or from the lock's limits file
       while it has no configuration. No committed figure moved, since
       buffer_50p's corners are the same, and the three start points came
       out unchanged.
     - ``tests/test_corners.py`` reduces one set of figures over two designs
       whose limits list different corners, and fails a missing or garbled
       file and a row without a limit, naming the file.

Cases of the second review
--------------------------

Our own second reading of the plan brought four cases, which
``signoff/pending`` cites as "second review, case N". Their schematic decks
for the first hand sizing are in ``tests/cases/schematic/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - case
     - failing case
     - fix
     - covered by
   * - C1
     - A step near one end of the range is driven by the starved pair alone.
     - As R11.
     - As R11, the rows slew_small_rise and slew_small_fall.
   * - C2
     - The first hand sizing latched its detector after a step and cycled at
       0.7 V.
     - The load of each half carries the largest boosted tail, which MLA and
       MLB cap.
     - The rows step_final_error and powerup_error of the whole run cover
       it, 2.01 and 0.336 mV at worst.
   * - C3
     - signoff draws mismatch at the typical corners only, and the spread
       between the halves depends on the corner.
     - The mismatch bench of R12 at every corner.
     - The row iq_mismatch_every_corner of the whole run covers it, met. The
       offset rows stand as in R12.
   * - C4
     - The benches feed fixed bias currents, and a constant-gm reference's
       current rises with temperature.
     - The bias range 0.78 to 1.19 in ``specs/buffer_50p.toml`` and the row
       iq_bias_range.
     - The row iq_bias_range of the whole run covers the drift, 7.36 uA at
       worst, and ``tests/test_spec.py::test_signoff_bias_row_follows_specification``
       ties it to the specification. Resistor spread and the bias block's
       mismatch stand in tahsize:spec:bias_range. The rows
       slew_rise_bias_cold and slew_fall_bias_cold run the full step at 0.78
       times at -40 C, and slew_rise_bias_hot and slew_fall_bias_hot at 1.19
       times at 85 C. The first stays unmet, 1.847 V/us in ``.ci/run`` at
       fc448ee.
