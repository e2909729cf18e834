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

A miss enters pymoo as log(1 + miss) of the normalised margin, so that a limit cycle of 400 mV against the hold row's 1 mV does not hide every other row. The screen's constraint of 1,000 lies above any simulated candidate's sum of such misses, so that pymoo ranks every simulated candidate above every one that was not simulated. The rows that name their own conditions (iq_bias_range) and those that no template serves (range, settling, slew gain, psrr, powerup) are not constraints, and the run record says so through the constraint list.

## Stages

1. The equations screen every candidate at all 15 corners: supply current at rest, slew rates, phase margin over the five stability levels, offset sigma, single-pair follower error, the four headroom margins, the rising path's share and the comparators' holding ratio. The placement gives the area, with Magic probing each new unit shape once. A candidate is rejected only where a figure misses its limit by more than the largest error measured for that figure, which the table `SCREENS` in tahsize/optimise.py gives with its source. Where the equations themselves fail (a pair starved, a bias outside the tables) the candidate is rejected as "equations".
2. The templates simulate the survivors at the screening corners, the corners of each row's worst in the last evaluation record (designs/NAME/evaluation.toml), and tt_27. Each runs the evaluation's templates, the rest template and the hold template there, with the mismatch rows on seeds 1 to 40 and the wiring allowance of designs/NAME/wiring.csv.
3. The finalists, feasible members of the last population first and then the least violating, run at all 15 corners and at six crossings: ss, sf and tt at -40 C and the supply's low end (hold and loop gain), and ss and sf at -40 C and ff at 85 C with the resistor and capacitor sections low (loop gain). The chosen sizing is the finalist that meets every row with the largest least margin, or the one that misses least where none meets them all. It then runs the mismatch rows on the disjoint seeds 41 to 80 at every corner.

The low passive corners use a model library that tahsize writes into the run's folder from the kit's own section, with the resistor and capacitor parameter files and the rescap models at their low ends. In a check on the hand sizing with the allowance at 0.65 V, the phase margin at sf_m40 fell from 44.27 deg to 40.59 deg with the passives low, where the crossing study's extracted runs fell from 45.67 to 42.22 deg.

## Run folder and resuming

A run works in build/size/NAME/ unless `--output` names another folder. It writes every evaluation as one JSON line into evaluations.jsonl, whose first line holds the digests of the specification, the base sizing, the variable table, the wiring table and the templates, with the seed and population. A run started again with the same command reads that file, and since NSGA-II with a fixed seed asks the same candidates again, it resumes from the last generation without simulating anything twice. A file made by another run is refused.

The folder then holds sizing.toml, the chosen sizing, record.toml, the run record, front.csv, the last population's non-dominated members with each margin, stage3.csv, each finalist's worst, corner and margin of every row, generations.json, each generation's candidates, and the chosen sizing's netlist, Magic script and built layout.

## Counts and CPU time

The counts are the seed, the population, the generations and the finalists, given on the command line and written into the record. One candidate at stage 2 costs about 2,000 CPU-s at eight screening corners, and one finalist about 4,500 CPU-s at stage 3, so the counts, not the time, bound a run.
