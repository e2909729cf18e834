# First hand sizing of buffer_50p

We sized buffer_50p by hand as the first slice of the flow. The sizing lives in designs/buffer_50p/sizing.toml, and `tahsize views buffer_50p` writes its subcircuit and its Magic script from it. This note gives the circuit as drawn, the choice of load, what the equation tests compare, and what the first schematic runs show. None of it is a sign-off figure, since no bench of the specification exists yet.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |
| IN | input | signal input |
| OUT | output | drives the 50 pF load |
| IBN | input | 0.5 uA sunk into the diode MBN |
| IBP | input | 0.5 uA sourced out of the diode MBP |

## Circuit

The two halves follow the letter "Compact low-power high-slew-rate buffer for LCD driver applications" (section "Proposed buffer amplifier"). We added a level shift to the load of the upper half, for the headroom reason below.

| device | kind | W / L (um) | role |
|---|---|---|---|
| M1a, M2a | nfet | 8 / 1 | NMOS input pair, drains A and C |
| M3a, M4a | pfet | 2 / 2 | mirror load on the shared gate G |
| M9a | nfet | 8 / 1 | source follower from C to G |
| M10a | nfet | 1 / 2 | 0.25 uA bias of M9a from the IBN mirror |
| M5a | nfet | 4 / 2 | 1 uA static tail |
| M6a, M7a | nfet | 1 / 1, 4 / 1 | detector mirror into the tail |
| M8a | pfet | 0.42 / 1 | slew detector on A |
| MP | pfet | 40 / 0.5 | output source |
| M1b, M2b | pfet | 16 / 2 | PMOS input pair, drains B and D |
| M3b, M4b | nfet | 8 / 2 | diode mirror load, M4b the diode |
| M5b | pfet | 8 / 2 | 1 uA static tail |
| M6b, M7b | pfet | 1 / 1, 4 / 1 | detector mirror into the tail |
| M8b | nfet | 0.42 / 4 | slew detector on B |
| MN | nfet | 12 / 0.5 | output sink |
| MBN, MBP | nfet, pfet | 2 / 2, 4 / 2 | bias diodes |

Each device is drawn as repeated units of one generator cell. The subcircuit lists one instance a unit, so it holds 47 devices, which LVS matches against the layout after dropping the shorted dummies.

## Load choice

The headroom section of the plan rules out a diode-connected pfet load in the upper half, because its drop of 0.73 to 0.94 V leaves M1a no drain-source voltage at IN = 1.65 V. We took the level-shifted mirror. M9a holds G one nfet gate-source voltage below C, so M4a runs with a source-drain voltage of its own gate-source voltage less that of M9a. An nfet gate-source voltage is smaller than a pfet one in this kit, so the shift stays positive.

The mirror image does not work in the lower half. A pfet follower shifts by about 1.1 V, more than the 0.5 V that the nfet load needs, so the gate of M3b never turns off. In a trial schematic run of that variant, which we did not keep, the lower half stuck with B at VSS. An nfet diode drops only about 0.5 V, and the PMOS pair sits about 0.9 V above its gate, so the lower half keeps the plain diode mirror. The headroom test at the operating point below gives a margin of 0.54 V for the lower half and 0.18 V for the upper half, with the node voltages at IN = 0.65 V put into the constraints of the range ends.

The triode load on a biased gate was not drawn. Its gain from the input to A is about 1 / (n (r - 1)), where r is the ratio of the load's saturated current to its rest current. A gain of 30 needs r within a few percent of 1, which is a current-source load without common-mode control.

## Equations against one operating point

`tests/test_equations.py` compares the hand equations with one ngspice operating point at tt_27 and IN = 0.65 V, inside the overlap where both pairs conduct. At 0.9 V the PMOS pair is starved and M5b falls into triode. The figures below are the test's own printout.

| quantity | equation | simulation | ratio | tolerance |
|---|---|---|---|---|
| I(M5a) | 1 uA | 0.897 uA | 0.897 | 25 % |
| I(M5b) | 1 uA | 0.947 uA | 0.947 | 25 % |
| I(M10a) | 0.25 uA | 0.2545 uA | 1.018 | 25 % |
| I(VDD) | 3.27 uA | 3.118 uA | 0.954 | 25 % |
| gm(M1a) | 14.87 uS | 10.62 uS | 0.714 | 35 % |

The supply equation adds the simulated rest currents of MP, M8a, M8b, M7a and M7b to the bias and tails, because their equations need the device tables of a later issue. The gm ratio is low because M1a sits near moderate inversion, where 1 / (n Ut) with n = 1.3 overestimates gm/Id.

## First schematic runs

The decks are in tests/cases/schematic/. Each runs from the project root with `tests/cases/run DECK PROCESS TEMP`.

- `follower_sweep.sp` at tt_27 follows within 3.4 mV from 0.35 to 1.65 V, and is off by -14.5 mV at 0.30 V, where the NMOS pair is starved.
- `full_step.sp` shows a large-signal limit cycle after a step to 0.7 V at tt_27, fs_m40, ss_m40 and ff_85. The operating point at 0.7 V holds when nothing disturbs it.
- `small_step.sp`, `mismatch_iq.sp` and `bias_scale.sp` carry the cases of the second review. The project table of the design review gives their results.

The load study and the stability study of the plan take these up. Until then every row stands in signoff/pending.

## Layout

The layout of this slice was a stack of ten device rows, five of pfets in their own n-well strips and five of nfets. Each row had a tap strip under its devices, a band of gate tracks above and a band of source and drain tracks below, all on met2. A met3 spine for each net at the right joined its tracks. The first `signoff run signoff/buffer_50p.toml` of this slice measured a bounding box of 65.7 by 105.7 um, 6946 um2.

The revision 2 layout replaced it, as the note Layout of buffer_50p revision 2 describes.
