# The optimiser

`tahsize size specs/NAME.toml` sizes a buffer from its specification. It refines a base sizing with pymoo's NSGA-II, screens every candidate with the hand equations, simulates the survivors with the templates and the wiring allowance, and simulates a few finalists at every corner and at the crossings. It writes the chosen sizing with its run record and builds the chosen sizing's netlist and layout. This note describes the method and gives the first run on buffer_50p.

## Variables

Each design has a variable table, designs/NAME/variables.toml, that names the free sizes and gives each bound its reason. The base is the committed sizing, or the start point where a design has none yet. A variable sets one figure of every device or capacitor that it names, so that copies keep their ratios.

| kind | sets | encoded as |
|---|---|---|
| fingers | the fingers of each named device | a whole number from low to high |
| length | the length of each named device | the index of one of its choices |
| side | both sides of each named capacitor's units | um from low to high, to 0.1 um |
| capacitor_units | the units of each named capacitor | a whole number from low to high |

- Units stay as the floorplan draws them, since tahsize/placement.py places a fixed count of units for each device. Fingers widen a unit instead, and the floorplan places any finger count.
- A length must be one of the device tables' lengths for the device's finger width, since the equations read the tables at that shape. The tables hold lengths up to 20 um, so MSA and MSP, already at 20 um, cannot grow in area without another table.
- A bound outside the kit's or the generator's range is refused when the table is read, and so is a variable that names a device the sizing lacks or a device that another variable of the same kind already sets.

buffer_50p has 19 variables: the pairs' fingers, the tails and boost caps, the lower half's diodes and pfet copies, MSN and MSB's length, the comparators' on-side copies and holding devices, the level shift of the upper loads, the output devices and the Miller capacitors.

## Objectives and constraints

There are three objectives, each minimised: the area of the placement's bounding box, the largest quiescent current over the corners, and the negative of the least normalised margin over the constraints. Every row and condition is a constraint, and pymoo ranks a sizing that meets all of them above any that does not (R19).

| constraint | from | normalised by |
|---|---|---|
| each binding and project row that the templates serve, worst over the corners | `simulate.verdicts` and `corners.reduce` | the row's limit |
| hold_ripple | the hold template | 1 mV |
| class_ab, the rising path's rest current against MCN's, at most 1 % | the rest template | 1 % |
| upper_load_room, VDD - A and VDD - C from IN = 0.8 V up, less 4 Ut | the rest template | 100 mV |
| control_room, GP - B less 4 Ut | the rest template | 100 mV |
| holding_ratio, each comparator's holding device over its on-side copy at rest, above 1 | the equations at every corner | 1 |
| area, at most 10000 um2 | the placement's bounding box | 10000 um2 |
| screen, 1,000 times 1 plus the equations' excess for a candidate that stage 1 rejects, and 1,000 for one whose runs failed at stage 2 | stage 1 and 2 | |

A miss enters pymoo as log(1 + miss) of the normalised margin, so that a limit cycle of 530 mV against the hold row's 1 mV, as the start point showed at fs_85 in the first run below, does not hide every other row. The screen's constraint of 1,000 lies above any simulated candidate's sum of such misses, so that pymoo ranks every simulated candidate above every one that was not simulated. The rows that name their own conditions (iq_bias_range) and those that no template serves (range, settling, slew gain, psrr, powerup) are not constraints, and the run record says so through the constraint list.

## Stages

1. The equations screen every candidate at all 15 corners: supply current at rest, slew rates, phase margin over the five stability levels, offset sigma, single-pair follower error, the four headroom margins, the rising path's share and the comparators' holding ratio. The placement gives the area, with Magic probing each new unit shape once. A candidate is rejected only where a figure misses its limit by more than the largest error measured for that figure, which the table `SCREENS` in tahsize/optimise.py gives with its source. Where the equations themselves fail (a pair starved, a bias outside the tables) the candidate is rejected as "equations".
2. The templates simulate the survivors at the screening corners, the corners of each row's worst in the last evaluation record (designs/NAME/evaluation.toml), and tt_27. Each runs the evaluation's templates, the rest template and the hold template there, with the mismatch rows on seeds 1 to 40 and the wiring allowance of designs/NAME/wiring.csv.
3. The finalists, feasible members of the last population first and then the least violating, run at all 15 corners and at six crossings: ss, sf and tt at -40 C and the supply's low end (hold and loop gain), and ss and sf at -40 C and ff at 85 C with the resistor and capacitor sections low (loop gain). The chosen sizing is the finalist that meets every row with the largest least margin, or the one that misses least where none meets them all. It then runs the mismatch rows on the disjoint seeds 41 to 80 at every corner.

The low passive corners use a model library that tahsize writes into the run's folder from the kit's own section, with the resistor and capacitor parameter files and the rescap models at their low ends. In a check of the loop gain template on the hand sizing with the allowance at 0.65 V, run once through the stage's batch runner on the working tree over 62b4d09, the phase margin at sf_m40 fell from 44.27 deg to 40.59 deg with the passives low. On the extracted netlist the whole run of `.ci/run` at c938ba6 gave 45.67 deg at sf_m40, and `make crossings` at 4406903 gave 42.22 deg with the passives low.

## Run folder and resuming

A run works in build/size/NAME/ unless `--output` names another folder. It writes every evaluation as one JSON line into evaluations.jsonl, whose first line holds the digests of the specification, the base sizing, the variable table, the wiring table and the templates, with the seed and population. A run started again with the same command reads that file, and since NSGA-II with a fixed seed asks the same candidates again, it resumes from the last generation without simulating anything twice. A file made by another run is refused.

The folder then holds sizing.toml, the chosen sizing, record.toml, the run record, front.csv, the last population's non-dominated members with each margin, stage3.csv, each finalist's worst, corner and margin of every row, generations.json, each generation's candidates, and the chosen sizing's netlist, Magic script and built layout.

## Counts and CPU time

The counts are the seed, the population, the generations and the finalists, given on the command line and written into the record. In the first run below a candidate at stage 2 took 1,833 CPU-s on average at eight screening corners, and a finalist 2,951 CPU-s at stage 3. The counts, not the time, bound a run.

## First run on buffer_50p

We ran `tahsize size specs/buffer_50p.toml --seed 1 --population 12 --generations 3 --finalists 4 -j 8` on 8 cores. designs/buffer_50p/sized/ holds its chosen sizing, record, front, finalists, screen comparison and generations. The evaluations were made in two runs and the record written from their cache.

- The run at 907be34, with a population of 8, stopped by us after 10 minutes. 23 of its first 24 candidates failed the screen, 19 of them on area, and its finalists were taken from the last population whether stage 2 had simulated them or not. We then took the finalists from stage 2 only and narrowed the bounds to the area limit's room.
- The run at e627da0 ended after 37 minutes and 16,040 CPU-s with no finalist. Its screen constraint was 1 plus the excess, below a simulated candidate's sum of misses, so NSGA-II kept the screened-out candidates and dropped the simulated ones. The screen constraint is 1,000 since 8b45319.
- The run at 8b45319 resumed from that cache, with its first generation unchanged, and took 59 minutes and 27,272 CPU-s. Its stage 3 reduced the crossings with the corners and failed, which e4e7236 mended. The rewrite from the cache at e4e7236 ran the second seed set of the sizing that the mended stage 3 chose, 391 CPU-s, and those at a9ddc2e, 65e9fc7 and 7cdfc65 only wrote the files, with the record's quoted keys and the front's margins mended.

| stage | candidates | CPU |
|---|---|---|
| 1, equations at 15 corners | 60, of which 44 rejected | 1,674 s |
| 2, templates at 8 screening corners | 16, of which 5 stopped on a step that never reached its level | 29,321 s |
| 3, templates at 15 corners and 6 crossings | 4 | 11,805 s |
| second seed set, 15 corners | 1, and 1 more before the reduction was mended | 391 s and 463 s |

The screen rejected 24 candidates on the upper loads' room, 19 on phase margin, 16 on area, 5 on rising slew and 1 on the holding ratio, several on more than one. The committed sizing itself fails it on the loads' room, 39 mV short of 4 Ut at fs_85, the pending row tahsize:circuit:upper_load_room. The start point, with the followers' fingers doubled and the sinks at 20 um, passes.

No finalist meets every row. The chosen sizing is the start point with MN at 15 fingers and the upper comparators' holding devices at 3 fingers. Its worst rows at stage 3, with the wiring allowance, are these.

| row | worst | corner | limit | normalised margin |
|---|---|---|---|---|
| slew_small_rise | 0.111 V/us | ss_m40 | 2 | -0.944 |
| slew_small_fall | 0.165 V/us | ss_85 | 2 | -0.917 |
| offset_low_every_corner | -12.47 mV | ff_27 | -10 | -0.247 |
| offset_high_every_corner | 10.90 mV | ss_m40 | 10 | -0.090 |
| slew_fall | 1.668 V/us | sf_m40 | 2 | -0.166 |
| phase_margin | 41.42 deg | sf_m40 | 45 | -0.080 |
| class_ab, rising path's share | 2.59 % | ff_85 | 1 | -1.585 |
| upper_load_room | -1.7 mV | fs_85 | 0 | -0.017 |
| crossing phase margin | 36.95 deg | ss_m40_1v62 | 45 | -0.179 |
| crossing hold ripple | 0.126 mV | sf_m40_1v62 | 1 | +0.874 |
| iq | 7.62 uA | fs_m40 | 10 | +0.238 |
| area | 8,716 um2 | | 10000 | +0.128 |

On the second seed set the offset's low end reads -12.22 mV at ff_27 and its high end 10.09 mV at ss_m40. The other three finalists miss the same rows, and one of them also falls into a limit cycle of 284 mV at the low supply. The phase margins read about 1.5 deg low with the allowance, against 45.67 deg on the extracted hand sizing at sf_m40 where the allowance gave 44.27 deg ("Batch simulation and replay").

The small steps stay ten times too slow in every candidate. None of the variables reaches their cause, which the next issue looks for in the extracted netlist. The offset does not fall below 3.4 mV of sigma at 0.2 V, since the lower mirrors' fingers cost more area in their shared row than the limit leaves.

## The screen against the templates

Eleven candidates ran through both the equations and stage 2. For each screened figure we compare the equations' worst over the 15 corners with the templates' worst over the 8 screening corners (designs/buffer_50p/sized/screen.csv).

| figure | equations over templates |
|---|---|
| supply current at rest | 0.84 to 0.98 times |
| rising slew | 0.95 to 1.71 times |
| falling slew | 1.14 to 8.6 times |
| phase margin | 5.0 to 24.7 deg above |
| single-pair follower error | 1.09 to 1.19 times |
| room of the upper loads | 6.5 to 7.1 mV above |
| rising path's share | 0.07 to 0.18 times |
| offset sigma | 0.88 to 1.20 times |

The equations lean optimistic on every figure but the follower error and the offset sigma, where they stay within the screen's errors. So in these candidates the screen's rejections on slew, phase margin, the rising path and the supply current can only have removed sizings that the templates would also fail. The phase margin's error of 24.7 deg, the falling slew's 8.6 times and the rising path's 14 times lie past the errors that the screen takes, in the direction that lets more candidates through to stage 2.
