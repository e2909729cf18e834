Design review findings
======================

This table carries the findings R1 to R9 of the document "Design review of the
buffer architecture" against the plan "tahsize architecture". For each finding
we give the failing case, its severity as the design review grades it, the fix
and what checks it in this project. Most of the checks belong to parts that are
not built yet. For those we name the part that will carry the check and the
pending row in ``signoff/pending`` that holds it meanwhile. The rows of the
specification stand there as ``buffer_50p:spec:ROW`` until a bench measures
them.

In this first slice we have the specification reader, the sizing, the first
hand sizing of buffer_50p, the equations with their tests at one operating point
at tt_27, the block's SPICE subcircuit, the Magic layout and the signoff
configuration of buffer_50p. Its ``signoff run`` does DRC, LVS, extraction and
LEF. No bench exists yet.

.. list-table::
   :header-rows: 1

   * - finding
     - severity
     - checked now
   * - R1
     - serious
     - in part, at tt_27 only
   * - R2
     - serious
     - first schematic run only
   * - R3
     - serious
     - first schematic run only
   * - R4
     - serious
     - no
   * - R5
     - serious
     - layout checks only
   * - R6
     - serious
     - no
   * - R7
     - moderate
     - no
   * - R8
     - moderate
     - no
   * - R9
     - moderate
     - no


R1. Rest currents do not follow W/L ratios
------------------------------------------

:Case: At L = 0.15 um, M8a with 1.35 V across it passes 8.4 times what the W/L
   ratio to the M4a diode predicts at tt_27, and 26 times at ff_85. A sizing
   with k = 0.5 by W/L then has a real k of about 13 at ff_85. The tail has no
   rest point and the detector stays on after a step.
:Severity: serious
:Fix: Every rest current (I8, I7, MP and MN) is read from the device tables at
   the device's own length and drain voltage. M8 is drawn at 0.5 um or longer,
   and MP no longer shares the length of M4a. The first hand sizing draws M8a at
   1 um, M8b at 4 um, MP at 0.5 um and M4a at 2 um.
:Checked by: The tests of ``tahsize/equations.py`` compare the mirror currents
   with one ngspice operating point at tt_27. They do not reach the short length
   or ff_85 of this case. The test at L = 0.15 um and ff_85 needs the device
   tables of the issue "Hand equations, device tables, the load study and the
   start point", which are not built. The pending rows of the device tables, of
   iq and of the m4a_widened fault hold it meanwhile.


R2. The NMOS pair has no headroom at the top of the range
---------------------------------------------------------

:Case: At IN = 1.65 V and tt_27 an NMOS input of 100/2 at 0.25 uA has its
   source at 1.043 V. A diode-connected pfet load of 100/0.5 drops 0.731 V, so
   M1a keeps only 26 mV across it. At sf_m40 its drain falls below its source,
   and follower_error fails at the top of the range at every cold corner.
:Severity: serious
:Fix: The hard constraint ``1.8 V - |VSD4a| >= 1.65 V - VGS1a + 4 Ut`` holds at
   all 15 corners, with its mirror image on VDS4b at IN = 0.15 V. The load
   configuration is the first study, with a triode load on a biased gate and a
   mirror whose gate is shifted below its drain, both in nfet_01v8 and
   pfet_01v8.
:Checked by: The first hand sizing takes the level-shifted mirror for the upper
   half. M3a and M4a share a gate node G, which the NMOS source follower M9a,
   biased by M10a from the IBN mirror, holds one gate-source voltage below the
   drain of M4a. The drain of M4a then sits near VDD, which answers this case
   in principle. The lower half keeps a plain diode-connected NMOS mirror,
   because an NMOS diode drops only about 0.5 V and leaves the PMOS pair its
   headroom at IN = 0.15 V. The schematic sweep
   ``tests/cases/schematic/follower_sweep.sp`` at tt_27 follows the input
   within 3.4 mV from 0.35 V to 1.65 V, and within 0.14 mV at the top end. This
   is a schematic run at one corner and not a sign-off figure. Nothing checks
   the 15 corners yet. The load study will carry the constraint and the
   follower bench the row. The
   pending rows of the load study and of follower_error hold it meanwhile.


R3. One pair is starved over most of the range
----------------------------------------------

:Case: At IN = 1.6 V and tt_27 the PMOS pair is cut off and MN carries only
   leakage. MP must carry the same, so node A must rise about 0.35 V. The upper
   half supplies that only as an input error of 0.35 V / A1, about 26 mV at
   A1 = 13.5. Meeting 5 mV needs A1 of 60 to 70, and there the current spread
   between the halves is about 500 times, so iq_mismatch fails.
:Severity: serious
:Fix: The equations carry the single-pair error and the turn-off room of each
   gate node. A1 is sized from the range ends, and dV is bounded by matching
   area booked in the layout budget, about 1,200 um2 of gate at A1 = 31. If the
   bare output stage of the letter cannot meet follower_error and iq_mismatch
   together, shown by equations and simulation, we size a class-AB control
   between A and B as a rival design that keeps M1 to M8, MP and MN.
:Checked by: The schematic sweep of R2 shows this finding at the low end.
   The output is off by -9.1 mV at 0.15 V and by -14.5 mV at 0.30 V. There the
   NMOS pair is starved and MP carries only leakage, so MN cannot be turned
   down to match it. This too is a schematic run at one corner and not a
   sign-off figure. The load study and the optimiser will carry the check at
   IN = 0.15, 0.2, 1.6 and 1.65 V. Both are not built, and the pending rows of
   follower_error and iq_mismatch hold the finding meanwhile, as the fix asks.


R4. Phase margin collapses at the starved input levels
------------------------------------------------------

:Case: At IN = 0.2 V the output stage carries 8 % of its rest current at tt_27
   and 0.6 % at fs_m40. A Miller capacitor sized at 0.7 V, 1.56 pF a half,
   leaves about 5 degrees at 0.2 V before the right-half-plane zero, and
   positive feed-forward at fs_m40.
:Severity: serious
:Fix: The poles, the zero and the phase margin are computed at every probe
   level with the output current that the starved half leaves. CC is chosen
   inside the window that all levels allow.
:Checked by: No stability equation or loop-gain bench exists yet. The
   schematic case ``tests/cases/schematic/full_step.sp`` shows that the hand
   sizing, which has no CC, falls into a large-signal limit cycle after a step
   to 0.7 V at tt_27, fs_m40, ss_m40 and ff_85 (case C2 below), while its
   operating point at 0.7 V holds when no step disturbs it. The first hand sizing has no CC. The stability
   equations need the device tables, and the loop-gain bench does not exist.
   The test of the equation against the loop-gain probe at 0.2 V and fs_m40
   will come with the equations on the device tables and the loopgain bench.
   The pending rows of phase_margin and of the loopgain bench hold it
   meanwhile.


R5. CI does not fit its time on two cores
-----------------------------------------

:Case: Three designs need about 1,000 signoff ngspice starts, the faults about
   35, and a replay through ``signoff sim`` with Monte Carlo about 550 more. At
   about 4.5 s of model loading a start, that is 104 CPU-minutes, or 52 minutes
   on two cores before DRC, LVS, extraction and installs.
:Severity: serious
:Fix: The Monte Carlo replay runs in the project's own looping process, one
   ngspice start per condition. Only nominal figures go through
   ``signoff sim``, and the three designs run as parallel make jobs.
:Checked by: Not measured with benches yet. The first whole
   ``signoff run signoff/buffer_50p.toml`` of this slice starts no ngspice run,
   because no bench exists, and takes about 4 s for DRC, LVS, extraction and
   LEF. ``.ci/run`` on a fresh clone of this slice takes 24 s. The benches'
   issue records the count of starts and the time again when the benches
   exist.


R6. An open M8b drain need not break the falling slew rate
----------------------------------------------------------

:Case: With no CC, MN of 20/2 and a 1 uA static tail, node B still charges fast
   enough that MN slews the 50 pF load at 6 to 7 V/us with the drain of M8b
   open. slew_fall passes and the fault is not caught, so signoff fails a sound
   design.
:Severity: serious
:Fix: The step bench prints boost_rise and boost_fall, the peak current of each
   edge over its rest value, in the supply pin that the load does not use. The
   project adds binding rows that hold each at 10 or more. The m8b_drain_open
   fault names boost_fall, and a second entry names lvs. CC is never added to
   make a fault visible.
:Checked by: Nothing yet. The step bench, its boost figures and the project's
   rows for them are not built, and neither is the m8b_drain_open fault. The
   schematic step with the drain of M8b open, kept as a case, has not been run.
   The pending rows of the step bench, of slew_fall and of the m8b_drain_open
   fault hold it meanwhile.


R7. The swapped-edge patch touches a file that CI never runs
------------------------------------------------------------

:Case: The swap_edges patch swaps the measures in the optimiser's step
   template. CI does not run the optimiser, so the replay compares two unchanged
   records and passes.
:Severity: moderate
:Fix: The replay re-evaluates the committed sizing in CI through tahsize's own
   templates, reader and corner reduction. It checks the fresh figures against
   the run record and compares them with the hand-written benches.
:Checked by: The swap_edges fault, run against the replay test. The optimiser,
   its templates, the replay test and the fault are all not built. The first
   sizing is a hand sizing with no run record, so there is nothing to replay
   yet. The pending rows of the replay test and of the swap_edges fault hold it
   meanwhile.


R8. Monte Carlo figures cannot agree within 3 % between independent draws
-------------------------------------------------------------------------

:Case: An offset of about 8 mV at 3 sigma from 40 samples has a standard error
   of about 11 %. Two independent sets then differ by about 1.3 mV and meet
   0.5 mV only about 30 % of the time. The largest of 40 quiescent samples can
   differ by a factor of 2.
:Severity: moderate
:Fix: Zero-mismatch figures are compared at 3 % or 0.5 mV. Statistics of 40
   samples are compared within a band set by the sample count, the mean within
   3 sigma / sqrt(40) plus 0.5 mV and sigma within 35 %. The optimiser accepts
   the mismatch rows only when a second, disjoint set of 40 seeds also passes.
:Checked by: The replay test, which is not built. The pending row of the replay
   test holds it meanwhile, beside the pending rows of offset and iq_mismatch.


R9. One bench set cannot name three cells, and the cold overlap escapes the probe
---------------------------------------------------------------------------------

:Case: The decks instantiate their cell by name, so benches written for
   buffer_50p void every run of buffer_20p and buffer_200p. Apart from that, at
   ss_m40 and sf_m40 both pairs conduct only between 0.59 and 0.69 V. No probe
   level of the first table fell there, so every probe at those corners
   measured a loop biased by leakage.
:Severity: moderate
:Fix: Each design gets a generated wrapper ``dut`` through ``[spice] include``,
   and the benches instantiate ``xdut``. The locked phase_margin row gains the
   level 0.65 V, the loop-gain bench prints ugf_hz and sweeps from 0.01 Hz, and
   the optimiser also evaluates the centre of each corner's overlap.
:Checked by: The run ``signoff run --only spec`` through the wrapper. The
   wrapper ``signoff/NAME.dut.spice``, the benches and the designs buffer_20p
   and buffer_200p are not built, so this run has not been made. The locked
   phase_margin row already lists 0.65 V among its levels. The pending rows of
   the wrapper, of phase_margin and of the two designs hold it meanwhile.


Cases of the second review
==========================

A second reading of the plan brought four more cases. We ran the shortest
schematic simulation that shows each, from the decks in
``tests/cases/schematic/`` on the first hand sizing, with the ideal bias
sources of the benches. Each case is a row of the project's own in
``signoff/buffer_50p.toml`` and stands in ``signoff/pending`` until its bench
exists.

.. list-table::
   :header-rows: 1

   * - case
     - held for the plan
     - run and result
     - state
   * - C1. A step near one end of the range
     - yes
     - ``small_step.sp`` at fs_m40 left OUT at 0.198 V 99 us after a 0.2 to
       0.4 V step, and took 31 us to 90 % of a 1.6 to 1.0 V step
     - still open, rows slew_small_rise and slew_small_fall
   * - C2. The detector latches after a step
     - yes
     - ``full_step.sp`` leaves OUT at 1.80 V after the step to 1.6 V, and
       swinging between 0.26 and 1.78 V after the step to 0.7 V, drawing up to
       1.7 mA, at tt_27. fs_m40, ss_m40 and ff_85 behave alike.
     - still open, rows step_final_error and powerup_error
   * - C3. Mismatch at one corner only
     - yes, in its general form
     - ``mismatch_iq.sp`` with seeds 1 to 12 gave 4 copies above 10 uA at
       ff_85, 3 at tt_85, 2 at tt_27 and none at tt_m40
     - not built yet, rows iq_mismatch_every_corner and the two offset rows
   * - C4. Fixed bias currents
     - yes
     - ``bias_scale.sp`` at tt_85 gave 2.53, 3.23 and 3.83 uA at bias scales
       of 0.78, 1 and 1.19
     - not built yet, row iq_bias_range and the bias range of the
       specification file

C1. Only the starved pair drives its output device near the range ends. With
OUT at 0.2 V and IN stepped to 0.4 V, MN turns off and MP keeps only what the
starved NMOS pair gives it. The locked slew rows step between 0.2 and 1.6 V,
where the needed pair conducts at the end of the step, so they miss this. The
fix belongs to the class-AB control between A and B of the plan, which the load
study sizes. The rule for the small-step bench is a 0.2 to 0.4 V rising step and
a 1.6 to 1.0 V falling step into the load, each held to 2 V/us.

C2. The load must follow the boosted tail. At the end of the 0.7 V segment at
fs_m40 we read A at 10 mV, C and TA near 0 V and the drain of M8a at 0.96 V.
The upper detector then sinks more than M3a and M4a can supply, so A stays low
and MP and the detector draw more than 1 mA until the lower half pulls OUT down
and the cycle starts again. The hand sizing is therefore a relaxation
oscillator after a large step, although k at rest is far below 2 and the
operating point at 0.7 V holds when no step disturbs it. The load study must
reject any load whose largest current is below the largest boosted tail, and
the stability study must cover the large-signal recovery of A and B as well as
the small-signal loop (R4). The rule for the step bench is a final value read
against the input at the end of each step, including a step that ends at 0.7 V,
and a power-up run.

C3. signoff draws mismatch samples at the typical corners only, and the spread
between the halves depends on the corner. For this sizing the spread is larger
when hot than when cold, which is the reverse of the case's estimate, so the
worst corner cannot be guessed. The rule for the mismatch bench is 40 fixed
seeds looped in one ngspice process at every corner, for the quiescent current
and the offset, held to the same limits.

C4. The benches feed fixed bias currents, and a constant-gm reference gives a
current that rises with temperature. We state the range 0.78 to 1.19 in
``specs/buffer_50p.toml``. The quiescent current follows the bias scale almost
in proportion in the run above. Resistor spread and the mismatch between the
bias block's outputs are not in that range until the bias block is sized.


Findings of the review of revision 2
====================================

The document "Design review of the buffer architecture" adds the findings R10
to R14 against revision 2 of the plan, which added the class-AB control, the
split gate node and the Miller capacitors. The note "Topology study of
revision 2" takes them up at schematic level, with the case decks
in ``tests/cases/topology/`` run by ``tahsize study`` at the 15 corners of the
specification. Its figures are the schematic's, not sign-off figures.

.. list-table::
   :header-rows: 1

   * - finding
     - severity
     - checked now
   * - R10
     - serious
     - schematic cases at all 15 corners, one bound missed
   * - R11
     - serious
     - schematic cases at all 15 corners, the small rising step missed
   * - R12
     - serious
     - no
   * - R13
     - moderate
     - not needed by the chosen candidate
   * - R14
     - moderate
     - schematic cases at all 15 corners


R10. A rising path biased by GP - B cannot be off when hot and strong when cold
-------------------------------------------------------------------------------

:Case: GP - B moves from 0.13 V at ss_m40 to 0.57 V at ff_85. A rising path
   biased by it carries 26 % of MCN's current at rest at ff_85, or too little
   at ss_m40 to carry CCB through a 2 V/us falling edge. The same small GP - B
   leaves MCN near triode when cold.
:Severity: serious
:Fix: The rising path comes from the upper half's signal current, and MCN's
   drain-source voltage at rest stays above 4 Ut at the cold corners.
:Checked by: The rising path of the chosen candidate, fold_pair, is the fold's
   second branch, a copy of the NMOS pair's difference current into B.
   ``rest.sp`` measures MCN's drain-source voltage over the follower sweep, at
   least 145 mV at ss_m40 against 80.4 mV, and the rising path's net current at
   rest, 2.05 to 2.54 % of MCN's at the 85 C corners against the plan's 1 %.
   That net current is a copy error of the mirrors and not a bias, and it is
   held in the row tahsize:circuit:class_ab. ``small_fall.sp`` runs the 1.6 to
   1.0 V step from both starts and slews at 2.52 V/us at least, at ff_m40.
   The candidate shift_gate shows the finding's failure: its MCN has -136 mV
   across it at ff_m40.


R11. No detector fires on a step that stays at one end of the range
-------------------------------------------------------------------

:Case: A rising step from 0.2 to 0.4 V at ss_m40 leaves the NMOS pair cut off,
   so neither of the letter's detectors fires, and the edge slews at
   0.2 V/us. The falling step from 1.6 to 1.0 V has the same gap.
:Severity: serious
:Fix: Each boost reaches the tail of every pair that conducts.
:Checked by: ``small_rise.sp`` and ``small_fall.sp`` at all 15 corners from
   both starts. The study rejects detectors on GP and B (candidate fold_gate,
   0.032 and 0.056 V/us at worst), because the Miller loop holds the output
   current under their threshold. fold_pair senses each pair's own currents, so
   each pair that slews boosts its own tail. Its falling small step meets
   2 V/us at every corner. Its rising small step meets it only at the 27 C
   corners and falls to 0.37 V/us at fs_m40, which the row slew_small_rise
   holds.


R12. The mismatch rows at every corner would pass on one sample
---------------------------------------------------------------

:Case: signoff refuses a deck that sets its own seed, draws samples at the
   typical corner only and keeps one sample's draw across reset.
:Severity: serious
:Fix: A command bench runs ngspice with the corner's mismatch section and 40
   fixed seeds, and its test fails unless the 40 values differ.
:Checked by: Nothing yet. The mismatch bench carries it, and the rows
   iq_mismatch_every_corner, offset_low_every_corner and
   offset_high_every_corner hold it meanwhile. The study's one mismatch run,
   ``mismatch.sp`` with 24 seeds at tt_27, is a spot check and not this bench.


R13. The lower detector is a replica of MN
------------------------------------------

:Case: M8b's gate is B, which sits at VGS of MN, so its rest current is a fixed
   share of MN's and the letter's triode condition does not bound it.
:Severity: moderate
:Fix: M8b's rest current is (S8b / S_MN) I_MN at every corner, bounded in the
   equations.
:Checked by: The chosen candidate has no device with its gate on B but MN and
   MCN's source, so the bound has nothing to hold. The rejected candidates
   fold_gate and shift_gate keep the plan's M8b. The equations of the revision
   2 buffer carry the bound should a later candidate bring M8b back.


R14. A ratio error between IBN and IBP becomes offset
-----------------------------------------------------

:Case: With MSA fed from IBP and MSB from IBN, their difference flows through
   the input pairs, 0.66 mV of offset for each percent of ratio error.
:Severity: moderate
:Fix: MSA and MSB are fed from one bias input.
:Checked by: Every candidate feeds MSA from MBP and MSB through MSP and MSN,
   both from IBP. ``sweep.sp`` runs IBN alone at 0.9 and 1.1 of its value. For
   fold_pair the follower error stays within 2.28 mV and the supply current
   under 8.19 uA at every corner. The offset bench with IBN alone scaled, which
   the fix names, is not built yet.
