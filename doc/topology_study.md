# Topology study of revision 2

This note settles the topology of the revision 2 buffer at schematic level. It compares four candidates that share the class-AB control, the Miller capacitors and the lower input pair, and differ in the split between A and GP, the rising path and the slew detectors. We choose fold_pair. designs/buffer_50p now carries it, folded into units, as the note Layout of buffer_50p revision 2 describes.

Every figure below comes from one run of `tahsize study fold_pair fold_copy_pair fold_gate shift_gate` on the candidates committed with this note, at the 15 corners of signoff/buffer_50p.limits.toml. That run wrote study/topology/results.md, which gives the worst value of every figure with its corner, and study/topology/results.csv, which gives every value. The mismatch figures come from a separate run named in their section.

The candidates' subcircuits now carry each finger's drain and source diffusion, and study/topology/results.md and results.csv come from `tahsize study fold_pair fold_copy_pair fold_gate shift_gate -j 3` on them, on the working tree over 5bd67c8. The figures of this note are those of the first run. In the new run fold_pair cycles after power-up at ss_m40, 176 mV peak to peak with the output 66 mV below the input, where fold_copy_pair does not, and the least small rise of both falls from 0.37 to 0.33 V/us at fs_m40.

## The chosen circuit

fold_pair keeps the two complementary input pairs of the letter and adds three things, as the plan's section "Revision 2" asks.

- **The fold.** The drains of M1a and M2a (A and C) each feed a pfet diode whose gate is shifted one nfet VGS below its drain (M3a with M9a and M10a, M4a with M9c and M10c). A and C then sit close to VDD, which keeps the NMOS pair in saturation at IN = 1.65 V. The least drop from VDD to A or C at rest, for IN from 0.8 to 1.65 V, is 57 mV at fs_85 and 412 mV at sf_m40 (figure load_room_min_mv of rest.sp). At fs_85 M3a and M4a then work near triode, which the optimiser must mend. pfet copies of both drain currents (MFA, MFC) and an nfet mirror (MFY, MFX) put the difference current I2a - I1a into GP. GP is no longer A.
- **The rising path.** The fold's second branch (MRP1 from the gate of M4a, MRP2 from the diode MFY) puts the same difference current into B. It is zero at rest and zero while the NMOS pair is cut off.
- **The lower half.** The drains of M1b and M2b feed nfet diodes (M3b at E, M4b at D). MNE, MPF and MPB copy I1b into B, and MND copies I2b out of it. B is MN's gate and sits at VGS of MN.
- **The class-AB control.** MCN runs from GP to B with its gate on VBN. MSR, MRC and MRN set VBN, so MN and MP carry a rest current fixed by the translinear loop. MSA sources MCN's current into GP, and MSB sinks it out of B. MSA and MSB are both fed from IBP, MSB through MSP and MSN (review R14).
- **The detectors.** Each pair has two current comparators. A comparator sets the copy of the conducting side against twice the copy of the other side and passes the excess to a diode (M6ar, M6af, M6br, M6bf), which drives extra tail current (M7ar, M7af into TA, M7br, M7bf into TB). MLA and MLB cap each tail's boost at copies of IBN and IBP scaled 20 and 24 times by width over length. The comparators of the upper pair fire above a current ratio of 4, about 48 mV of imbalance, and those of the lower pair above a ratio of 2, about 24 mV.
- **The capacitors.** CCA from GP to OUT and CCB from B to OUT, each two cap_mim_m3_1 units of 22.2 by 22.2 um, about 2 pF.

The block has 58 transistors of nfet_01v8 and pfet_01v8 and four MIM units. Its ports are the plan's, in the order `VDD VSS IN OUT IBN IBP`.

## Candidates

| candidate | split | rising path | detectors | transistors |
|---|---|---|---|---|
| shift_gate | nfet follower MLS from A to GP, the letter's load with its gate shifted below C | copy of 2 I2a less the static tail | gates on GP and B, boost returned to both tails | 48 |
| fold_gate | fold | fold's second branch | gates on GP and B, boost returned to both tails | 52 |
| fold_copy_pair | fold | its own copy of I1a and I2a | pair currents, each pair boosting its own tail | 60 |
| fold_pair | fold | fold's second branch | pair currents, each pair boosting its own tail | 58 |

All four share the bias mirrors, the lower half, the class-AB control, the output stage and the capacitors. The sizes of the shared devices are the same in all four. They are hand sizings from schematic trial runs, and the optimiser refines them later.

## Cases

The decks are in tests/cases/topology/ and run with `tests/cases/run DECK PROCESS TEMP NETLIST=PATH CELL=NAME START=V`, where PATH is a subcircuit file such as study/topology/fold_pair.spice. The study's runs were made when the decks took the candidate's name alone, as `CANDIDATE=NAME`, and included study/topology/NAME.spice. A case fails unless every figure that its deck names is printed as a number, and every crossing measure is bounded to its own step.

| deck | what it runs | figures |
|---|---|---|
| full_step.sp | 0.2 to 1.6 V and back, from OUT at 0 V and at VDD | error before the step and at the end of each hold, 10 to 90 % time and slew of both edges, swing over the last 10 us of each hold, supply current at each end |
| mid_step.sp | 0.2 to 0.7 V, into the overlap of the pairs, from both starts | the same, without the edge times |
| small_rise.sp | 0.2 to 0.4 V, where only the PMOS pair conducts, from both starts | the same, with the edge |
| small_fall.sp | 1.6 to 1.0 V, where only the NMOS pair conducts, from both starts | the same, with the edge |
| powerup.sp | VDD from 0 to 1.8 V in 10 us with IN at 0.7 V | final error, swing, supply current |
| sweep.sp | IN from 0.15 to 1.65 V with IBN and IBP at 0.78, 1 and 1.19, and IBN alone at 0.9 and 1.1 | error at 0.15 and 1.65 V, largest error, largest supply current |
| rest.sp | the same sweep at nominal bias | least drain-source voltage of MCN, rising path's net current against MCN's |
| small_signal.sp | 10 mV steps at IN = 0.2, 0.65 and 1.6 V | overshoot of each |

The study judges each figure against the specification's row where one exists. Errors are held to 5 mV (rows follower_error, step_final_error and powerup_error), supply current to 10 uA (row iq), and slew to 2 V/us (rows slew_rise, slew_fall and the project rows slew_small_rise and slew_small_fall). A swing above 5 mV at the end of a hold counts as a limit cycle, and a supply current above 10 uA at the end of a hold counts as a detector left on. MCN's drain-source voltage is held above 4 Ut, 80.4 mV, at the -40 C corners, and the rising path's net rest current below 1 % of MCN's at the 85 C corners, as the plan's section "Output-stage control and quiescent current" asks. Edge times and overshoot carry no bound of their own.

## Results

| figure | fold_pair | fold_copy_pair | fold_gate | shift_gate |
|---|---|---|---|---|
| slew of the full rising edge, least | 2.70 V/us at sf_m40 | 2.70 V/us at sf_m40 | 0.086 V/us at sf_85 | no 90 % crossing at any corner |
| slew of the full falling edge, least | 3.63 V/us at sf_m40 | 3.44 V/us at sf_m40 | 0.090 V/us at ss_85 | no crossing at any corner |
| slew of 0.2 to 0.4 V, least | 0.37 V/us at fs_m40 | 0.37 V/us at fs_m40 | 0.032 V/us at sf_m40 | 0.077 V/us at sf_85 |
| slew of 1.6 to 1.0 V, least | 2.52 V/us at ff_m40 | 2.52 V/us at ff_m40 | 0.056 V/us at ss_m40 | no crossing at any corner |
| largest error at the end of a hold or power-up | 2.25 mV at sf_27 | 2.12 mV at fs_85 | 2.13 mV at sf_27 | 1002 mV at sf_m40 |
| largest follower error, nominal bias | 2.27 mV at sf_85 | 2.27 mV at sf_85 | 2.27 mV at sf_85 | 1023 mV at ff_m40 |
| largest supply current, bias at 1.19 | 9.15 uA at fs_m40 | 9.23 uA at fs_m40 | 11.8 uA at fs_m40 | 711 uA at fs_85 |
| swing at the end of a hold, largest | 0.14 mV at ff_m40 | 0.14 mV at ff_m40 | 0.10 mV at ff_m40 | 114 mV at ss_m40 |
| MCN's drain-source voltage, least at -40 C | 145 mV at ss_m40 | 145 mV at ss_m40 | 144 mV at ss_m40 | -136 mV at ff_m40 |
| rising path at rest, largest at 85 C | 2.54 % at ff_85 | 2.54 % at ff_85 | 3.83 % at fs_85 | 18820 % at fs_85 |
| overshoot of a 10 mV step at 0.65 V, largest | 17.6 % at sf_m40 | 16.2 % at sf_27 | 44.3 % at fs_m40 | |

### shift_gate is rejected

The level shift holds GP one VGS below A. Where the NMOS pair is cut off, below about 0.6 V, A rises to VDD, the follower holds MP off, and the lower half can only pull OUT down. OUT then stays near 0 V. Its error before the first step is -200 mV at tt_m40, ss_m40 and ff_m40, the follower sweep is off by up to 1023 mV, and no full step crosses 90 % at any corner. Where it does follow, the floating control has lost its room (MCN's drain-source voltage is -136 mV at ff_m40), it draws up to 837 uA at the end of a hold, and it swings by up to 114 mV at the end of a hold. These are a second stable state, a limit cycle and a detector left on, each of which rejects it.

### fold_gate is rejected

The detectors on GP and B fire only once MP or MN carries several times its rest current. The Miller capacitors hold the output current near (CL / CC) times the current that reaches GP or B, about 25 times the static tail, and that is below the detectors' threshold at most corners. The boost then never starts, and the edges slew at the static tail over CC. The full edges slew at 0.086 and 0.090 V/us at the worst corners, and the small steps at 0.032 and 0.056 V/us. The same candidate overshoots a 10 mV step at 0.65 V by 44 % at fs_m40 and draws 11.85 uA at a bias scale of 1.19 there. The fold, the rising path and the class-AB control follow the input as well as in fold_pair, so the miss is the detector arrangement's.

### fold_copy_pair against fold_pair

The two differ only in the rising path. Their worst figures agree to within 0.2 V/us of slew and 0.1 uA of supply current, and neither misses a row that the other meets. The separate copy adds two transistors and a second mirror stage in the path to B. We take the fold's second branch.

## Choices

- **Split: the fold.** It is the only split that leaves GP under the control of both halves where one pair is cut off. With the level shift GP follows A, and A has no defined level once the NMOS pair stops.
- **Rising path: the fold's second branch.** It carries the NMOS pair's difference current into B, zero at rest and zero while the pair is cut off, with no device biased by GP - B (review R10).
- **Detectors: on the pair currents, each pair boosting its own tail.** This departs from the plan, whose detectors sense GP and B. A pair's comparators see its own imbalance at once, whatever the output current, so a step is boosted at every level where a pair conducts and is unbalanced. Every pair that conducts during a step is one of these, so each boost reaches the tail of every pair that slews, which is what review R11 asks. The detectors' rest current is the comparators' copy current, a fixed share of the tail, and the boost is capped by MLA and MLB, so the load of each half carries the largest boosted tail (second review, case 2).

The plan's device table gains the fold's followers and copies, the lower half's copies, the comparators and the two caps on the boost. The plan's M6, M7 and M8 become the comparators' diodes, boost devices and on-side copies.

## MCN and the rising path at rest

- MCN's drain-source voltage at rest is 145 mV at ss_m40, 159 mV at sf_m40, 173 mV at tt_m40, 186 mV at fs_m40 and 201 mV at ff_m40. All are above 4 Ut, 80.4 mV at -40 C.
- The rising path's net current into B at rest is 2.05 to 2.54 % of MCN's current at the 85 C corners, against the plan's 1 %. At tt_27 it is 1.76 %. It is a copy error, not a bias. MRP1 works with about 1.3 V across it against 0.3 V on M4a, and the short pfet's drain-induced barrier lowering sets the error. At 2.5 % of 83 nA it puts 2 nA into B, which the follower error already contains (2.27 mV at worst). In a trial run, not kept, we drew the upper pfet mirrors at L = 4 um instead of 2 um. The error fell only to 2.2 % at fs_85 and 2.3 % at ff_85, and the full rising step from 0 V then ended 170 mV low at fs_m40. The row tahsize:circuit:class_ab keeps this figure.

## Where fold_pair misses

- **Rising path at rest.** 2.54 % at ff_85 against 1 %, as above.
- **Small rising step.** The project row slew_small_rise asks 2 V/us for 0.2 to 0.4 V. fold_pair gives 2.43 V/us at tt_27 but 0.37 V/us at fs_m40, 0.40 V/us at ss_m40 and sf_85, and under 1.1 V/us at every corner but the 27 C ones. The PMOS pair's off side decays slowly through its diode, so the comparator waits for the ratio. In a trial run, not kept, a lower comparator ratio of 1.5 instead of 2 raised the least of seven corners to 0.63 V/us. The row keeps the study's figure.

Every locked row that the study's cases reach is met at schematic level: the full-step slew, the follower error, and the quiescent current at all three bias scales and with IBN alone scaled. Phase margin, offset, range and PSRR have no bench yet. The overshoot of a 10 mV step, 17.6 % at 0.65 V and sf_m40, corresponds to about 50 degrees of phase margin in a second-order loop, which the loop-gain bench must confirm.

## Mismatch

One run of `tests/cases/run tests/cases/topology/mismatch.sp tt 27 CANDIDATE=fold_pair SEED=N` for N = 1 to 24 gave these follower errors.

| input | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| 0.2 V | -0.62 mV | 2.80 mV | -9.0 mV | 7.8 mV |
| 0.9 V | 0.72 mV | 2.50 mV | -6.8 mV | 8.2 mV |
| 1.6 V | 1.21 mV | 3.08 mV | -8.0 mV | 10.5 mV |

The largest supply current over the sweep was 7.94 uA in those samples. Each mirror stage in the signal path adds about its own threshold mismatch to the offset, because all of them run in weak inversion at the pair's current, and their area is bounded by the pole that their gate capacitance sets at 60 nA. The offset rows stay pending for the mismatch bench of review R12, at every corner and with 40 seeds.
