# Batch simulation and replay

This note describes how tahsize simulates a sizing by itself, the wiring allowance that stands in for the layout, and the replay test that holds both to the hand-written benches. The optimiser of the plan calls this path for each candidate ("Optimiser" and "Replay" in the architecture of the plan). The benches in benches/ stay the specification's, and signoff runs them on the extracted netlist.

## Templates

The templates in tahsize/templates/ are ngspice decks that Jinja2 renders from a sizing, a corner and a condition. They are written apart from the benches and carry their own measurement code. Each prints its figures as `name = value` lines with echo, and no measure of a deck carries the name of a printed figure.

| template | condition | prints |
|---|---|---|
| quiescent | | iq_ua over a dc sweep of IN from 0.15 V to 0.15 V below VDD, and overlap_low_v, overlap_high_v and overlap_centre_v, where each pair's tail carries half its largest current |
| step | start at rest, OUT at 0 V, OUT at VDD | slew_rise, slew_fall, boost_rise, boost_fall and final_error_mv of the full step, with the step bench's stimulus |
| smallstep | start at rest, OUT at 0 V, OUT at VDD | slew_rise of the 0.2 to 0.4 V step and slew_fall of the 1.6 to 1.0 V step |
| loopgain | IN at 0.2, 0.65, 0.7, 1.0 and 1.6 V and at the centre of the corner's overlap | pm_deg, ugf_hz and start_phase_deg, with the loop opened at the gates on OUT |
| follower | | error_mv, the largest magnitude of OUT - IN over a dc sweep from 0.15 V to 0.15 V below VDD, and the offset without mismatch at 0.2, 0.9 and 1.6 V |
| mismatch | 40 fixed seeds in one ngspice process | the offset at 0.2, 0.9 and 1.6 V and the supply current at those levels and at 1.65 V, for each seed, with the corner's mismatch section of the kit |

- The loop gain template opens a copy of the block that tahsize writes from the sizing, with every gate on OUT moved to a seventh port. The loopgain bench opens the extracted netlist in the same way.
- The mismatch template runs in ngspice's HSPICE mode, through a .spiceinit in its run folder. A seed then draws the same sample as signoff's sample of that seed, so the template's samples on the schematic are the mismatch bench's samples. The other templates run in ngspice's own mode.
- The step template steps at 5 ns with ngspice's default control, as the step bench does, and then read boost_fall 204.6 against the bench's 205.1 on the schematic at tt_27. With trtol=1 at 10 ns it read 194.5, 5.2 % low, since the rest current in VDD at the top of the step came out 6 % high. Steps of 10 ns with the default control read 192.9, and steps of 5 ns with trtol=1 read 188.3. We ran these decks by hand in folders under build/, rendered from the template with the start at rest and no allowance.
- The smallstep template steps at 10 ns with trtol=1, and the replay holds it within 3 % of the smallstep bench on the schematic.

## Running a sizing

tahsize/simulate.py renders each job into its own folder under build/, runs ngspice with one thread, and reads the figures that the template names. A missing figure, a figure printed twice, a value that is not a finite number, an ngspice error line, a failed iteration limit or timestep and a non-zero exit are each an error of that job, never a zero or a pass. Workers are as many as the cores that the process may use unless `-j` names fewer.

`tahsize evaluate DESIGN` runs every template at every corner of signoff/DESIGN.toml, then the loop gain at each corner's overlap centre from its quiescent sweep. A row's value at a corner is the worst over the template's conditions there, and tahsize/corners.py reduces it over the corners. It prints one verdict a row and writes the run record designs/DESIGN/evaluation.toml with the figures in designs/DESIGN/evaluation.csv.

| record field | holds |
|---|---|
| sizing_sha256, spec_sha256 | the digests of the sizing and its specification |
| commit, changed_files | the commit of the tree and the files that differed from it |
| corners, seeds | the corners and the seeds of the mismatch samples |
| wiring, wiring_sha256, wired | the allowance table, its digest and the templates whose figures carry it |
| templates_sha256 | the digest of each template |
| cpu_s | the CPU time of each template's runs, user and system |
| row | each row's worst, corner, limit and margin, or the reason it is not evaluated |

Rows without a template (range, area, hold, powerup, the settling, slew gain and psrr rows) are listed as not evaluated. The step template leaves settling out, so a step that does not settle voids nothing.

## Wiring allowance

The extracted netlist is slower than the schematic where the comparators' nodes carry tens of femtofarads at tens of nanoamps. `tahsize wiring DESIGN` reads build/extracted/DESIGN.spice, which `signoff extract` writes, and writes designs/DESIGN/wiring.csv with each net's capacitance. Every wiring capacitor counts in full at both its nets, as if the other net stood still, and a capacitor between two pieces of one net counts nothing. The supplies are left out, and an extracted net that the sizing does not name is an error. The templates add each net's capacitance from its node to ground, a port at its own node outside the block.

The committed table comes from the layout of e78dd0e. B and GP carry about 171 fF, OUT 454 fF, and the comparators' nets XR, XF, A, C, GA and GC 63 to 71 fF.

The plan's one-point comparison holds the smallstep template with the allowance, starting at rest, to the extracted smallstep bench of the whole run at tt_27 and ss_m40 within 20 % on both edges. A factor of 2 either way fails it, which tests/test_replay.py checks on the comparison itself.

| corner | edge | template with allowance | extracted bench | difference |
|---|---|---|---|---|
| tt_27 | rise | 0.3218 V/us | 0.2990 V/us | +7.6 % |
| tt_27 | fall | 2.197 V/us | 2.087 V/us | +5.3 % |
| ss_m40 | rise | 0.1555 V/us | 0.1481 V/us | +5.0 % |
| ss_m40 | fall | 2.135 V/us | 2.023 V/us | +5.6 % |

The template figures come from `tahsize evaluate buffer_50p -j 8` at d2522e9, whose record is committed, and the extracted ones from tests/fixtures/benches. Without the allowance the smallstep bench on the schematic slews the small rising step at 3.13 V/us at tt_27, ten times faster.

## Replay

The replay test, tests/test_replay.py, runs in CI. It re-evaluates the committed sizing through the templates, the reader and the corner reduction at tt_27 and at the two other corners where the record's full step has the largest ratio of rising to falling slew, and checks each fresh figure against the record within 0.01 %. With the committed record these corners are tt_27, fs_m40 and fs_27, where the falling slew is 1.75, 2.01 and 1.90 times the rising one. At ff_m40 it is 1.90 too, less than at fs_27 only in the fourth digit, so tests/fixtures/mismatch/statistics holds every corner. The test fails unless one replayed corner has slews that differ by more than three times the 3 % tolerance. It then compares in two legs (review R16).

- Without the allowance, the step, smallstep and loop gain templates starting at rest are held to the hand-written benches run on the schematic by `signoff sim --schematic` at the same corners, within 3 %, or 0.5 mV for a figure in mV. The operating-point templates carry no allowance, and their figures are held to the quiescent, follower and offset benches in the same way, the offset bench without mismatch. The step and quiescent benches run there at the nominal bias only, with `--at ibscale=1`, since `--corner` would also run the rows at both ends of the bias range.
- With the allowance, the template figures are held to the extracted figures of the whole run in tests/fixtures/benches, within a tolerance for each figure measured once and recorded in tests/cases/replay/extracted_tolerance.toml. Each tolerance is the largest deviation at the three corners rounded up to the next 5 %. The boost of the rising edge moves most, by 30 %, and the slews of the full step by 1.5 %.
- The samples are compared as the plan's statistics. The mean of each offset level agrees within 3 sigma / sqrt(40) plus 0.5 mV and sigma within 35 %. Against the schematic's mismatch bench the draws are the same, and at tt_27 the means and sigmas agreed within 0.007 mV. Against the extracted run's mismatch bench the same seeds draw other samples. At 0.2 V the schematic's sigma of 2.63 to 2.72 mV lies 30 to 32 % below the extracted 3.84 to 3.97 mV at the three corners, inside the 35 % but not by much. Other seeds scatter as widely. The mismatch template at tt_27 with seeds 41 to 80 gave 3.37 mV on the schematic, and 2.90 mV with build/extracted/buffer_50p.spice in place of the schematic, run by hand in a folder under build/.

The fault swap_edges patches a copy of the step template so that each slew is read from the other edge's time. Its [[fault]] entry in signoff/buffer_50p.toml runs the replay's step test without the allowance, which then fails. The faults check of the whole runs of `.ci/run` at c938ba6 and c2c9a80 passed with it.

## CPU time

One evaluation of buffer_50p at 15 corners with the allowance took 2,430 CPU-s of ngspice runs and 334 s of wall time with 8 workers, in `tahsize evaluate buffer_50p -j 8` at d2522e9 on the machine of the README's table, with nothing else running. The committed record holds these times. An earlier run of the same templates at 65b1d23 took 2,246 CPU-s and gave the same figures, so the times scatter by about 8 % between runs.

| template | runs | CPU |
|---|---|---|
| step | 45 | 819 s |
| smallstep | 45 | 586 s |
| loopgain | 90 | 451 s |
| mismatch | 15, 40 samples each | 413 s |
| quiescent | 15 | 82 s |
| follower | 15 | 79 s |
| all templates | 225 | 2,430 s |

One signoff run of the specification's twelve benches took 2,867 CPU-s on a clean clone of 4d6f098 (the README's table). The evaluation thus costs about 85 % of a signoff spec run, and it runs three starts of each step and six levels of the loop gain where the benches run one start and five levels. The plan's estimate was about 10 CPU-minutes for the corners and 14 for one set of samples. Here the corners took 34 CPU-minutes and the samples 6.9, since the mismatch template solves four operating points a sample where the plan counted transients.
