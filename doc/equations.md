# Hand equations of revision 2

This note describes tahsize/equations.py, the hand analysis of the buffer that the topology study chose, and the start points that `tahsize start` draws from it. The equations read the device tables of one corner and give the figures that the plan's sections "Steady state", "Output-stage control and quiescent current", "Headroom" and "Stability" ask for.

## Device tables

`tahsize devices` sweeps nfet_01v8 and pfet_01v8 at the 15 corners of buffer_50p, or of the design that `--design NAME` names, and writes data/devices/CORNER.csv. Each row holds VGS, gm/Id, gds/Id, Vth and the slope factor n at one current density (drain current over W/L) for one finger width, length, drain voltage and source-bulk voltage.

- The widths and lengths are every finger of designs/*/sizing.toml, and w = 4 um at every length from 0.15 to 20 um. The kit's models are binned by each instance's width, so a table answers only for the finger widths it holds.
- The grid is 13 densities from 1e-11 to 1e-5 A at half decades, drain voltages of 0.03, 0.1, 0.3, 0.9 and 1.8 V and source-bulk voltages of 0, 0.6 and 1.2 V. The reader interpolates in log density and linearly in both voltages, and refuses anything outside the grid.
- Each sweep is bounded by counts, not by time. The deck keeps ngspice's Newton limits (itl1 = 100, itl2 = 50) and turns off gmin stepping, source stepping and the transient operating point, so a point that does not converge within its count ends the run, and `tahsize devices` fails on ngspice's give-up lines even where ngspice exits with 0. A run of all 15 corners with 2 workers on the working tree over e58e086 wrote tables byte for byte equal to the committed ones.
- The run that wrote the committed tables, at 2edbd55, took about 25 s on 8 cores, and the 15 tables come to 4.6 MB.

## What the equations give

Every voltage is solved at rest with OUT = IN by fixed-point passes over the nodes. A pair whose tail would have less than 0.1 V across it is starved. At ss_m40 and sf_m40 the equations find the PMOS pair starved already at IN = 0.7 V, so no one level serves both halves. The upper half's rest figures are taken at IN = 1.2 V and the lower half's at 0.4 V.

| function | figure |
|---|---|
| `rest` | every node voltage and device current at one input level and bias scale |
| `tails` | I5 / (1 - k / 2) of both halves, which fails unless k < 2 |
| `detector_ratio` | k = I7 / I4 of each half, an upper bound where the boost lies below the tables |
| `thresholds` | the input-output difference at which each comparator trips, n Ut ln R |
| `headroom` | the NMOS pair at 1.65 V on node A, the PMOS pair at 0.15 V on node E, the room of the upper loads from VDD and MCN's drain-source voltage, each less 4 Ut |
| `output_shift` | the change of the output rest current when the upper half puts an imbalance current into GP |
| `rising_share` | the rising path's net rest current into B in % of MCN's |
| `slew` | each edge's slew rate with and without the boost, and the output devices' drive over CL times it |
| `loop` | gm1, gm_out, the second pole, the unity-gain frequency, the right-half-plane zero and the phase margin at one input level |
| `quiescent` | the largest supply current at rest over nine input levels, at one bias scale |
| `offset_sigma` | the input offset sigma at one input level, from the kit's vth0 mismatch of every device in the conducting halves' signal paths and in the floating control's sources |
| `control_offset_sigma` | the floating control's own term of that sigma, from MSA, MSP, MSN and MSB alone, which `offset_sigma` adds to the signal paths' terms |

Two departures from the plan's formulas follow from the chosen circuit.

- Each edge charges only its own node's capacitor. The rising edge's boosted upper tail pulls GP through CCA, and the falling edge's lower tail pushes B through CCB. The slew rate is therefore the boosted tail over one capacitor, not over CCA + CCB.
- The detectors are current comparators. At rest the holding copy outweighs the firing copy by a ratio R, and the comparator's node sits Ut ln(R / (R - 1)) from its rail. The plan's turn-on threshold, M8 at ten times its rest current, becomes the input difference at which the firing copy overtakes the holding one.

The comparators' holding ratios at rest differ from their W/L ratios, because the copies and the devices they copy differ in length and width. At tt_27 the upper comparators hold at 3.01 against 4 by W/L and the lower ones at 3.24 against 2, so they trip at 37.1 and 37.5 mV of input difference. At ff_85 the ratios are 3.30 and 2.92, and the trips 47.7 and 40.2 mV. The small rising step, which misses its row, leans on the lower comparators, so their ratio may be part of that miss. No run has tested it yet.

## Against simulation

`pytest -s tests/test_equations.py` compares each figure at tt_27 and ff_85 with tests/cases/topology/operating_point.sp on designs/buffer_50p at IN = 1.2, 0.4, 1.65 and 0.15 V, and with study/design/buffer_50p/results.md. Its run at 7dcf224 printed these figures.

| figure | corner | equation | simulation |
|---|---|---|---|
| tail M5a at 1.2 V | tt_27 | 127.1 nA | 127.1 nA |
| tail M5a at 1.2 V | ff_85 | 127.8 nA | 127.9 nA |
| tail M5b at 0.4 V | tt_27 | 155.4 nA | 155.9 nA |
| tail M5b at 0.4 V | ff_85 | 152.8 nA | 153.3 nA |
| k of the upper half | tt_27 | below 3.2e-3 | 1.8e-5 |
| k of the upper half | ff_85 | below 3.1e-3 | 7.9e-4 |
| NMOS pair margin at 1.65 V | tt_27 | 413.6 mV | 419.7 mV |
| NMOS pair margin at 1.65 V | ff_85 | 409.5 mV | 415.6 mV |
| PMOS pair margin at 0.15 V | tt_27 | 523.9 mV | 524.6 mV |
| PMOS pair margin at 0.15 V | ff_85 | 465.3 mV | 466.7 mV |
| room of the upper loads at 1.65 V, less 4 Ut | tt_27 | 144.4 mV | 139.5 mV |
| room of the upper loads at 1.65 V, less 4 Ut | ff_85 | 43.0 mV | 37.3 mV |
| MCN's drain-source voltage, least, less 4 Ut | tt_27 | 290.1 mV | 290.8 mV |
| MCN's drain-source voltage, least, less 4 Ut | ff_85 | 476.8 mV | 479.3 mV |
| output rest current at 1.2 V | tt_27 | 2.866 uA | 2.874 uA |
| output rest current at 1.2 V | ff_85 | 2.985 uA | 2.973 uA |
| rising slew of the full step | tt_27 | 2.82 V/us | 2.64 V/us |
| rising slew of the full step | ff_85 | 2.85 V/us | 2.62 V/us |
| supply current at rest, scale 0.78, 1 and 1.19 | tt_27 | 4.74, 5.92, 6.99 uA | 4.91, 6.10, 7.11 uA |
| supply current at rest, scale 0.78, 1 and 1.19 | ff_85 | 4.86, 6.10, 7.20 uA | 5.00, 6.23, 7.26 uA |

| offset sigma at 0.2, 0.9 and 1.6 V | tt_27 | 3.44, 2.77, 2.76 mV | 3.39, 2.24, 2.49 mV |
| pfet copy of L = 0.15 um at 1.35 V from a 100 nA diode | tt_27 | 439.5 nA | 436.1 nA |
| pfet copy of L = 0.15 um at 1.35 V from a 100 nA diode | ff_85 | 1022 nA | 1022 nA |
| output rest current with MN, MCN, MRC and MRN at L = 0.15 um | ff_85 | 8.01 uA | 8.07 uA |

The k of the simulation is the boost devices' current over M4's at rest. The test asserts that the equation's bound lies above it and below 0.01. The supply current of the simulation is the largest over the follower sweep. The offset sigma of the simulation is that of seeds 1 to 24 at tt_27, which tests/cases/equations/offset_samples.sp now draws in one ngspice process with `setseed` and `reset`. It gave 3.386, 2.217 and 2.494 mV on the working tree on top of 84d7b33, where the runs of tests/cases/topology/mismatch.sp, one a seed, gave the figures in the table. The equation takes vth0 alone. The short copy comes from tests/cases/models/short_copy.sp, where a plain W/L ratio would give 100 nA, 4.4 and 10.2 times too little (review R1). The variant with short output devices is the design with those four devices at w = 4 um and L = 0.15 um.

## Loop and follower error against the extracted benches

Two equations were added with the loopgain bench, and each is compared with it or with the follower sweep in the runs named below.

- **Unity-gain frequency.** Each pair's transconductance is weighted by the copies of it that reach GP and B, as the sum of their ratios to one side of the pair. The upper pair reaches GP through the fold and B through the rising path, a sum of about 2, and the lower pair reaches B alone, about 1. Before this weighting the equation gave half the crossover that the bench measures where the upper pair conducts (68.7 against 148.6 kHz at 0.9 V and tt_27). tests/test_loopgain.py compares it at 0.2 V and fs_m40, where it gave 72.3 kHz against the bench's 64.3 kHz.
- **Single-pair follower error.** Where one pair conducts alone, the rest point with equal pair currents leaves an excess current in B, and the loop cancels it with an imbalance of the pair. OUT - IN is that excess over the pair's weighted transconductance. tests/test_equations.py compares it with the study's sweep at scale 1.00 at tt_27 and ff_85, and tests/test_benches.py with the follower bench on the extracted netlist at sf_85, where it gave -2.76 mV at 0.15 V and 1.45 mV at 1.65 V against the bench's 2.40 mV.

| figure | corner | equation | simulation |
|---|---|---|---|
| OUT - IN at 0.15 V | tt_27 | -2.05 mV | -1.92 mV |
| OUT - IN at 0.15 V | ff_85 | -2.87 mV | -2.25 mV |
| OUT - IN at 1.65 V | tt_27 | 1.06 mV | 1.07 mV |
| OUT - IN at 1.65 V | ff_85 | 1.62 mV | 1.62 mV |
| phase margin at 0.65 V | tt_27 | 57.8 deg | 52.3 deg from the overshoot |
| phase margin at 0.65 V | ff_85 | 57.7 deg | 52.4 deg from the overshoot |

These figures are from `pytest -s tests/test_equations.py tests/test_loopgain.py tests/test_benches.py` on the working tree of 082930f.

## Offset of the class-AB sources

At IN = 0.2 V only the PMOS pair conducts. MSA sources about 92 nA into GP, MCN passes it on to B, and MSB sinks about as much out of B, with MSP and MSN making MSB's gate. Whatever the two leave flows into B, and the loop cancels it with an imbalance of the pair. The plan's section "Offset" counts this as the fifth term of the offset sigma, a scatter of 1.84 nA at 0.68 mV a nanoampere, and finding R18 of the design review puts it at 1.25 to 1.78 mV.

`control_offset_sigma` gives this term alone. It takes the vth0 mismatch of MSA, MSP, MSN and MSB, each as its gm times its threshold sigma over gm1, and `offset_sigma` adds the same function's term to the signal paths' terms, so the two cannot part.

We compared it with a regression over mismatch samples and with a current injected into B.

- study/offset/control.sp holds the buffer in unity gain with IN at 0.2 V, IBN and IBP at 0.5 uA, CL at 50 pF and VDD at 1.8 V. It reads the kit's tt_mm section in HSPICE mode at 27 C and solves one operating point a seed for seeds 1 to a last seed in one ngspice process, with `setseed` and `reset` before each.
- Each seed prints OUT - IN and the drain currents of MSA and MSB. `.venv/bin/python -m tahsize.regression` runs the deck for seeds 1 to 120, and with `--seeds 480` for seeds 1 to 480. It fails on an unparsed line, a missing seed, a value that is not finite, an ngspice error line or two seeds with the same offset.
- It fits OUT - IN against I(MSA) - I(MSB) by least squares. The term's sigma is the slope's magnitude times the sigma of the current difference.
- study/offset/inject.sp holds the same buffer at the kit's tt section without mismatch. It drives 1 nA into node B of the block and then 1 nA out of it, and prints the shift of OUT from rest for each. `.venv/bin/python -m tahsize.regression --inject` runs it with the same failure rules and writes study/offset/inject.csv.

The table sets the figures beside the equation's and the plan's.

| figure | regression, seeds 1 to 120 | regression, seeds 1 to 480 | injection without mismatch | equation | plan |
|---|---|---|---|---|---|
| OUT - IN for 1 nA into B | -0.381 mV, standard error 0.202 mV | -0.588 mV, standard error 0.094 mV | -0.680 mV, and +0.680 mV for 1 nA out of B | 0.691 mV, and 0.672 mV with the lower pair's copy sum | 0.68 mV |
| sigma of I(MSA) - I(MSB) | 1.441 nA | 1.609 nA | | 1.580 nA | 1.84 nA |
| sigma of the term | 0.549 mV | 0.946 mV | | 1.091 mV | 1.25 to 1.78 mV |
| sigma of OUT - IN, all terms | 3.216 mV | 3.440 mV | | 3.442 mV | |
| share of the offset variance | 2.9 % | 7.6 % | | 10.0 % | |

The runs that made each column are these.

- Seeds 1 to 120 are study/offset/control.csv, from `.venv/bin/python -m tahsize.regression` on the working tree over e627da0 in 38.0 CPU-seconds.
- Seeds 1 to 480 are study/offset/control_480.csv, from `.venv/bin/python -m tahsize.regression --seeds 480` on the working tree over e627da0 in 225.7 CPU-seconds. Its first 120 samples equal those of the shorter run.
- The injection column is study/offset/inject.csv, from `.venv/bin/python -m tahsize.regression --inject` on the working tree over e627da0 in 6.1 CPU-seconds.
- The equation's column is `control_offset_sigma` and `offset_sigma` at tt_27 on the committed device tables. Its slope is 1 / gm1 and its current sigma the term times gm1. Its second slope, for the injection, is 1 / (gm1 times the copy sum) of the lower pair, as `pair_drives` takes them for `single_pair_error`. The equation and the plan give the slope without its sign.
- The plan's column is the plan's section "Offset" and finding R18.

tests/test_regression.py reads the committed tables and runs no ngspice. Over 480 seeds the term and the slope agree with the equation within a factor of 1.5 either way, at 1.15 and 1.17 times. The injection agrees with the equation within 10 %, at 1.3 % above it, and its two signs are opposite. Each of these tests also checks that a factor of 2 would fail.

The comparison over 120 seeds stands as a listed miss, two strict expected failures against the equation's term and the plan's slope at 1.99 and 1.79 times. A statistic of 120 samples cannot separate a factor of 2 here. The other terms leave 3.2 mV of scatter about the line, so the slope's standard error is half the slope itself, and seeds 1 to 120 drew a slope 1.5 standard errors under the injected one. Over 480 seeds the standard error falls to a sixth of the slope and the fit lands within 1.2 times of the equation.

For the offset budget the term is small. The equation's 1.091 mV is 10 % of the variance at 0.2 V, and without it the sigma would fall only from 3.44 to 3.26 mV. The plan's 1.25 to 1.78 mV rests on a scatter of 1.84 nA, which neither the equation nor the samples reach. The fall from 3.82 to about 2.2 mV that R18 asks for must therefore come from the signal paths, which carry the other 90 %.

## Where the equations miss

Four figures are off by more than a test could gate. Each stands in tests/test_equations.py or tests/test_loopgain.py as a case that asserts the miss as it is, so a mended equation fails there, and in signoff/pending as tahsize:tool:equations.

- **Falling slew.** The equation gives 1.50 times the simulated full step at tt_27 and 1.74 times at ff_85. The boosted lower tail does not all reach B.
- **Rising path at rest.** The equation gives 0.17 and 0.14 times the simulated share. The copy error of MRP1 against MRP2 comes from drain-induced barrier lowering between 0.3 and 1.3 V, which the tables' five drain voltages resolve too coarsely.
- **Phase margin where the upper pair drives.** The equation holds the plan's two poles and zero and leaves out the poles of the fold's mirrors. Over the loopgain bench's 75 runs it reads 4 to 19 degrees high, worst at 0.65 V and fs_m40 with 68.2 against 48.9 degrees.
- **Follower error at 0.15 V and fs_85.** The equation gives -2.70 mV against -1.07 mV in the study's sweep, 2.5 times.

The comparators' trip thresholds have no simulation to compare with yet, and the offset sigma is compared at tt_27 only.

## Start points

`tahsize start specs/NAME.toml` writes designs/NAME/start.toml from designs/buffer_50p/sizing.toml, the drawn topology, in three steps. The start points below are those that its runs at 7dcf224 wrote and committed.

- **Level shift.** It lengthens M10a and M10c and widens M9a and M9c in turn until the room of the upper loads is 4 Ut or more at all 15 corners. All three start points take L = 20 um and twice the followers' fingers.
- **Compensation.** CCA + CCB = 2.2 CL gm1 / gm_out at tt_27, with gm1 / gm_out taken at its largest over the five input levels of the plan.
- **Boost caps.** MLA and MLB get the fingers that pass 3 V/us times one capacitor at tt_27.

| specification | CCA + CCB | MLA, MLB fingers | least margin over the 15 corners | largest k |
|---|---|---|---|---|
| buffer_20p | 1.25 pF, two units of 17.7 um | 2, 1 | 4.9 mV, the upper loads at fs_85 | 5.3e-3 at sf_85 |
| buffer_50p | 3.11 pF, two units of 27.9 um | 4, 2 | 4.9 mV, the upper loads at fs_85 | 5.3e-3 at sf_85 |
| buffer_200p | 12.45 pF, eight units of 27.9 um | 14, 7 | 4.9 mV, the upper loads at fs_85 | 5.3e-3 at sf_85 |

The rest point does not depend on the load, so the margins and k are the same for all three. Every start point meets the headroom and k bounds at every corner. The start of buffer_50p has less compensation than the drawn design's 3.94 pF, because the equation's phase margin is high. A [[rebuilt]] entry in signoff/buffer_50p.toml compares its committed start with the one that `make views` writes, and a test does the same for all three.

Each start point is judged at the corners of its own design. A design takes them from its signoff configuration signoff/NAME.toml and the locked limits that it includes. buffer_20p and buffer_200p have no configuration yet, so their start points take the corners of the shared lock's copy signoff/NAME.limits.toml alone, the file that their configurations will include. A design with neither file fails.
