# tahsize

tahsize sizes, draws and signs off a rail-to-rail output buffer with dynamic current biasing on sky130, after the letter "Compact low-power high-slew-rate buffer for LCD driver applications". One specification file (load, supply and its range, current budget, bias currents, input range) goes in. A sized SPICE subcircuit, a Magic layout script with its built layout, a LEF view and a datasheet come out. The xschem schematic, symbol and Verilog-A model follow in later releases.

The first design is buffer_50p, a 50 pF buffer at 1.8 V. Its committed sizing is the hand sizing that the topology study chose, folded for the layout. `tahsize size` sizes a buffer from its specification with a three-stage optimiser (doc/optimiser.md), and its first run on buffer_50p stands in designs/buffer_50p/sized/ for the next step to carry through layout.

## On a fresh machine

Size buffer_50p from its specification and build the chosen sizing's netlist and layout:

```
make size SPEC=specs/buffer_50p.toml
```

It runs `tahsize size` with small counts, a population of 4, one generation and one finalist, and writes build/size/buffer_50p/. On a fresh clone of c8a22e9 with an empty HOME it took 11 min 14 s and 4,736 CPU-s on 8 cores, the Python packages' install included. The committed run in designs/buffer_50p/sized/ used a population of 12, 3 generations and 4 finalists, `make size SIZE_COUNTS="--seed 1 --population 12 --generations 3 --finalists 4 -j 8"`, and its evaluations took 43,654 CPU-s over two runs of 37 and 59 minutes ("The optimiser", section "First run on buffer_50p"). To build and sign off the committed sizing, run `make views signoff`.

Run the tests. They build every view from source, run pytest beside `signoff run` on each design, and print pytest's output and signoff/pending:

```
make test
```

The signoff runs of the designs run at the same time, one make target each. pytest holds its output in build/pytest.log until the runs end, and `make test` fails when either fails.

`.ci/run` installs make and patch from Debian's packages, checks that python3, ngspice, magic, netgen, klayout, signoff and patch are on PATH and that PDK_ROOT holds sky130A, and runs `make test`, whose `make setup` installs the Python packages into .venv. It passes while `signoff run` ends in SIGNOFF OPEN, which is not signed off. Only SIGNOFF PASS signs a design off.

## Tools

| tool | used for |
|---|---|
| Python 3.11 | the tahsize package, installed into .venv by `make setup` |
| ngspice | the equation tests, the case decks and the topology study |
| Magic with the sky130A kit under PDK_ROOT | the device generators and the layout build |
| signoff, with Netgen and KLayout | the project's sign-off: DRC, LVS, extraction, LEF and the specification table, and the schematic benches of the replay test |
| Jinja2 | the templates of the batch simulation, installed into .venv by `make setup` |
| pymoo | NSGA-II of the optimiser, installed into .venv by `make setup` |
| tqdm | the optimiser's progress bars, installed into .venv by `make setup` |

signoff is the project's sign-off command and is needed on the machine. Only a run whose last line is SIGNOFF PASS signs a design off. SIGNOFF OPEN means that all that failed stands in signoff/pending, which `make test` prints at its end.

## Layout

| path | what it is |
|---|---|
| specs/NAME.toml | the specification that a sizing is made for |
| designs/NAME/sizing.toml | the sizing, with the hash of its specification |
| designs/NAME/NAME.spice | the block's subcircuit, written by `tahsize views`, the schematic for LVS. It lists one instance a drawn finger, with W, L and the drain and source diffusion (AD, AS, PD, PS) that Magic's generator draws for it |
| designs/NAME/NAME.tcl | the Magic script of the layout, written by `tahsize views` from the floorplan in tahsize/placement.py |
| designs/NAME/NAME.lef | the LEF from the built layout, compared with a fresh one by signoff |
| build/NAME/ | the built .mag, GDS and LEF (not committed) |
| signoff/NAME.toml | the signoff configuration, including the locked NAME.limits.toml |
| benches/ | the specification's benches, which signoff runs on the extracted netlist at every corner. The loopgain, mismatch and slewgain benches are command benches, a Python script beside its deck, and read ngspice's failure lines through benches/ngspice_log.py (doc/benches.md) |
| designs/NAME/datasheet.md | the datasheet, written by `tahsize datasheet NAME` from the last whole signoff run and the record of its tree |
| build/signoff/NAME/tree.toml | the commit and state of the working tree when `make signoff` started the run, with the digests of the inputs that signoff's report.json leaves out, written by `tahsize record NAME` |
| signoff/pending | every row, design and fault not met or not built yet |
| doc/ | the notes on the hand sizing of revision 2, the topology study, the layout, the benches, the equations and the crossings, and the project's table of the design review |
| study/topology/NAME.toml | a candidate of the topology study, with its subcircuit NAME.spice written by `tahsize netlist` |
| study/topology/results.md | the worst figure of each candidate over the corners, written by `tahsize study` |
| tests/fixtures/ | files copied from whole runs and elsewhere that the tests read, each folder with a README naming its run |
| tests/cases/run | runs one case deck at one corner and fails unless it prints every figure that the deck expects |
| tests/cases/topology/ | schematic case decks of the topology study |
| tests/cases/schematic/ | schematic case decks of buffer_50p, first written for the hand sizing of the first slice |
| doc/topology_study.md | the topology study of revision 2 and the candidate it chooses |
| doc/layout.md | the floorplan and routing of buffer_50p and its figures before and after extraction |
| study/design/NAME/results.md | the topology study's cases on a design's subcircuit at every corner, written by `tahsize cases NAME` |
| study/extraction/NAME.md | the full step on the schematic and on the extracted netlist, written by `tahsize compare` |
| specs/buffer_20p.toml, specs/buffer_200p.toml | the 20 pF and 200 pF specifications, which have start points and no design yet |
| designs/NAME/start.toml | the start sizing of a specification from the hand equations, written by `tahsize start specs/NAME.toml` |
| doc/equations.md | the hand equations of revision 2, compared with simulation, and the start points |
| doc/crossings.md | the crossing study of buffer_50p, its figures at the crossings of supply, corner and passives, and the cause of its limit cycle |
| build/crossings/NAME/ | the runs of `make crossings`, with results.md, each row at each crossing, and figures.csv, every printed figure (not committed) |
| tahsize/templates/ | the Jinja2 templates of the batch simulation, which tahsize/simulate.py renders for a sizing, a corner and a condition (doc/simulate.md) |
| designs/NAME/wiring.csv | each net's wiring capacitance in the last extraction, written by `tahsize wiring NAME`, which the templates add to each net |
| designs/NAME/evaluation.toml, evaluation.csv | the run record and figures of `tahsize evaluate NAME`, which the replay test holds fresh figures to |
| tests/cases/replay/extracted_tolerance.toml | the measured tolerance of each template figure with the allowance against the extracted figure of the whole run |
| doc/simulate.md | the templates, the wiring allowance, the replay and the CPU time of one evaluation |
| designs/NAME/variables.toml | the optimiser's free sizes of a design, each with its bounds and their reason |
| build/size/NAME/ | a run of `tahsize size`: the chosen sizing, its run record, the front, the finalists' rows, the screen's comparison, every evaluation in evaluations.jsonl and the chosen sizing's netlist and layout (not committed) |
| designs/buffer_50p/sized/ | the chosen sizing, run record, front, finalists and screen comparison of the committed run of `tahsize size` |
| doc/optimiser.md | the optimiser's variables, objectives, constraints and stages, and its first run on buffer_50p |
| study/offset/ | the offset's class-AB term at tt_27, the regressions over seeds 1 to 120 and 1 to 480 and the current injected into B, written by `.venv/bin/python -m tahsize.regression` with `--seeds 480` and `--inject` ("Hand equations of revision 2", section "Offset of the class-AB sources") |
| data/devices/CORNER.csv | the kit's nfet and pfet at one corner, with VGS, gm/Id, gds/Id, Vth and n on a grid of drain current over W/L, written by `tahsize devices` (`make devices`) |

The subcircuit's ports are `VDD VSS IN OUT IBN IBP`. After a change to a sizing or the floorplan, run `make views` and copy build/NAME/NAME.lef over designs/NAME/NAME.lef once the layout is clean in drc and lvs. `make compare` extracts buffer_50p and writes the comparison of its full step before and after extraction. `make mc SAMPLES=400` runs the offset and quiescent benches with 400 mismatch samples, outside CI. `make crossings CORES=8` runs the quiescent, step, hold and loopgain benches of each design at the 13 crossings of its supply range, the fet corners and the resistor and capacitor sections, one `signoff sim` a core, outside CI, and writes build/crossings/NAME/results.md. `make wiring` extracts each design and writes its wiring.csv, and `make evaluate` runs `tahsize evaluate` on each design at every corner with one ngspice run a core, outside CI. After a whole run of `make signoff`, `.venv/bin/tahsize datasheet buffer_50p` writes the datasheet from it. A run started by hand with `signoff run` leaves no record of the tree, and the datasheet refuses it.

## CPU time

All of CI must fit in 110 CPU-minutes, so that it ends within 55 minutes on 2 cores (the design review's corrections after the crossing study). Each figure below is user plus system time from /usr/bin/time, on a clean clone of 4d6f098 on a machine with 8 cores that ran nothing else. The rows of the replay, simulate and wiring tests and of the whole `.ci/run` come from a clean clone of c2c9a80 on the same machine, and those of the stage templates, simulate, optimise and regression tests and of `make size` from the working tree at 563bba9. The step bench's row comes from `signoff sim signoff/buffer_50p.toml step -j 8` on the working tree that ffbb432 committed, alone on the same machine.

- The whole `.ci/run` ran with an empty HOME under `taskset -c 0,1`, so on 2 cores. It counts apt, the Python packages, the views, pytest, every check of `signoff run` and the fault entry's rerun.
- A bench is `signoff sim signoff/buffer_50p.toml BENCH -j 1`, which runs every corner and sample of its rows and extracts the layout once. The twelve benches ran four at a time on 4 cores.
- A test file is `pytest -q -s FILE`, one file at a time on 1 core, after `make views`. Tests that read a whole run's figures read them from tests/fixtures.

| item | runs | CPU |
|---|---|---|
| step bench, steps of 5 ns, with the rows at both ends of the bias range | 25 | 1,304 s |
| smallstep bench, steps of 10 ns | 15 | 487 s |
| mismatch bench | 15, 40 samples each | 466 s |
| quiescent bench | 85 | 234 s |
| slewgain bench | 15 | 222 s |
| loopgain bench | 75 | 175 s |
| hold bench | 15 | 169 s |
| offset bench | 120 | 163 s |
| follower bench | 15 | 57 s |
| range bench | 15 | 39 s |
| powerup bench | 15 | 30 s |
| psrr bench | 15 | 23 s |
| all benches, the sum of the rows above | 410 | 3,370 s |
| tests/test_replay.py | 1 | 915.0 s |
| tests/test_topology_cases.py | 1 | 123.5 s |
| tests/test_equations.py | 1 | 84.6 s |
| tests/test_benches.py | 1 | 51.2 s |
| tests/test_start.py | 1 | 30.7 s |
| tests/test_m8b_open.py | 1 | 27.2 s |
| tests/test_slewgain.py | 1 | 22.9 s |
| tests/test_loopgain.py | 1 | 14.9 s |
| tests/test_drawing.py | 1 | 5.2 s |
| tests/test_stage_templates.py | 1 | 27.0 s |
| tests/test_simulate.py | 1 | 5.1 s |
| tests/test_optimise.py | 1 | 3.9 s |
| tests/test_regression.py | 1 | 0.9 s |
| tests/test_devices.py | 1 | 4.5 s |
| tests/test_netlist.py | 1 | 4.1 s |
| tests/test_placement.py | 1 | 0.9 s |
| tests/test_mismatch.py | 1 | 0.9 s |
| tests/test_crossings.py | 1 | 0.8 s |
| tests/test_datasheet.py | 1 | 0.7 s |
| tests/test_affinity.py | 1 | 0.4 s |
| tests/test_study.py | 1 | 0.4 s |
| tests/test_sizing.py | 1 | 0.4 s |
| tests/test_cli.py | 1 | 0.3 s |
| tests/test_spec.py | 1 | 0.3 s |
| tests/test_corners.py | 1 | 0.4 s |
| tests/test_wiring.py | 1 | 0.3 s |
| tests/test_extraction.py | 1 | 0.2 s |
| all tests, one file at a time | 27 files, 921 tests | 1,326 s |
| `.ci/run`, whole, on 2 cores, on a clean clone of 7620514 | | 5,415 s, 90.3 min |
| `.ci/run`, wall time on 2 cores, on a clean clone of 7620514 | | 45 min 58 s |
| `tahsize evaluate buffer_50p -j 8` at d2522e9, outside CI | 225 | 2,430 s |
| `make size SPEC=specs/buffer_50p.toml` on 8 cores, outside CI | 439, and 4 equation screens | 4,736 s |
| `.ci/run`, wall time on 8 cores, on a clean clone of 83586be | | 7 min 59 s, 3,538 CPU-s |

The whole run on a clean clone of 7620514 meets the budget with 19.7 CPU-minutes and 9.0 minutes of wall time to spare, with 944 tests passed and the 2 listed misses of the regression over 120 seeds. The step bench's ten more runs at the ends of the bias range, about 500 CPU-s by the table, account for most of the rise from 4,862 s and 41 min 24 s on a clean clone of 1ed5acd. On a clean clone of c2c9a80 it had taken 5,948 CPU-s and 50 min 30 s on the same kind of machine, so the two runs' difference is not all the change's. Its parts measured alone, the twelve benches, the tests one file at a time and the faults check's 139 s of wall time, add up to about 4,300 s, and the whole run on 2 cores took 5,948 s. At 4d6f098, before the replay, it took 3,460 s and 29 min 11 s. The replay test re-evaluates the sizing at three corners, runs the templates without the allowance and the schematic benches there, and takes 915 s of it. The plan leaves each buffer's `signoff run` about 28 CPU-minutes, and buffer_50p's twelve benches alone take 56.2 by the sum above, as the row tahsize:budget:buffer_cpu in signoff/pending records. Earlier runs of the same twelve benches, five at a time on a slower machine, took 9,070 CPU-s, and the whole run 9,571 CPU-s there, so CPU time from another machine does not compare with these figures.

- The step bench steps at 5 ns and the smallstep bench at 10 ns, the largest steps that read every figure within 0.5 % of steps of 5 ns ("Benches of the specification", section "Steps of the step and smallstep benches"). At 20 ns they cost about a third and a half of this. The same section gives the step deck with trtol=1 at 10 ns, at about 45 % of the cost, with boost_rise 0.9 % away on the extracted netlist. On the schematic at tt_27 the step template with that control read boost_fall 5.2 % low ("Batch simulation and replay", section "Templates").
- The quiescent and follower benches ramp IN slowly in a transient, and the mismatch bench starts each sample from nodesets, where every point of a DC sweep fell back to gmin stepping in signoff's HSPICE mode (same note, section "The solver").
- slewgain, powerup and hold take longer steps in their holds.
- pytest reads the figures that signoff's whole run holds anyway from tests/fixtures and runs beside the signoff runs.
