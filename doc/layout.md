# Layout of buffer_50p revision 2

This note describes the layout of designs/buffer_50p, the circuit that the topology study chooses (fold_pair), as `tahsize views buffer_50p` draws it. The sizing is study/topology/fold_pair.toml with each device folded into units and fingers for the layout, and with M10a and M10c lengthened from 4 to 12 um. A test checks that both files hold the same devices, nets and total widths, and the same lengths but for those two.

## How it is drawn

tahsize/placement.py places and routes from the sizing and its floorplan, a table of rows and groups. tahsize/drawing.py reads the size of each generator cell from Magic and writes the Magic script designs/buffer_50p/buffer_50p.tcl, which draws every transistor and capacitor unit with Magic's sky130 generators. A new device needs a floorplan entry and nothing else.

- Each row holds units of one kind. Their diffusion tops line up so that the gate pads do.
- Above each row runs a band of gate tracks on met2. The source and drain tracks run on met2 over the devices and below them, and a tap strip closes the row. The pfet rows sit in n-wells, and two pfet rows next to each other share one well.
- A net that appears in more than one band, a port and a capacitor net each get a met3 spine in the channel at the right. Spines whose heights do not overlap share a column.
- The six ports are labelled on met3 at the top ends of their spines.
- CCA and CCB lie over the devices at the right of the rows. Each is a column of two cap_mim_m3_1 units. The top plates of a column are joined on met4 and led to the GP or B spine through via3. One met3 plate joins every bottom plate and reaches the OUT spine through a bottom-plate strip.

## Fingers and the models

The kit's models are binned by the width of each instance, and Magic extracts every finger of a generator cell as its own transistor. The subcircuit written from the sizing therefore lists one instance a finger, so that the schematic and the extracted netlist bin alike. Members of one mirror share one finger width for the same reason.

The topology study simulated each device as one instance of its whole width. `tests/cases/run tests/cases/models/finger_width.sp fs 85` shows how far that is from the drawn fingers. A pfet of L = 2 um at a source-gate voltage of 0.55 V carries 0.98 nA as one instance of W = 8 um, 1.16 nA as W = 8 um with nf = 2, and 1.54 nA as two instances of W = 4 um. At tt_27 the same ratios are 1, 1.23 and 1.78. The design's own figures at every corner therefore come from its per-finger subcircuit, in study/design/buffer_50p/results.md, and not from the study's table.

## The design at every corner

Simulated finger by finger with the study's own sizes, the design lost room in the upper loads at fs_85. `tahsize cases buffer_50p` on that sizing gave 42.7 mV from VDD to A or C at rest there, against 56.8 mV for fold_pair in the study. The small falling step then slewed at 0.24 V/us, and 20 us after starting from 0 V the output still stood 5.09 mV above the input.

The room is the source-gate voltage of M3a less the gate-source voltage of its follower M9a. Lengthening the follower's sink M10a, and M10c with it, from 4 to 12 um cuts the follower's current to a third and lowers its gate-source voltage. Trial runs at fs_85, whose netlists we did not keep, gave 59.4 mV at L = 8 um and 73.5 mV at L = 12 um. We take 12 um, and the run on the committed sizing below gives the same 73.5 mV. M10a and M10c are drawn without dummies, as the other long devices are.

`tahsize cases buffer_50p` on the committed sizing wrote study/design/buffer_50p/results.md, committed with 8b2530f. The worst of each row at the 15 corners:

| figure | designs/buffer_50p | fold_pair in the study |
|---|---|---|
| full rise, 10 to 90 % | 2.43 V/us at ss_m40 | 2.70 V/us at sf_m40 |
| full fall, 90 to 10 % | 4.47 V/us at ss_85 | 3.63 V/us at sf_m40 |
| 0.2 to 0.4 V rise | 0.57 V/us at fs_m40 | 0.37 V/us at fs_m40 |
| 1.6 to 1.0 V fall | 2.31 V/us at sf_85 | 2.52 V/us at ff_m40 |
| largest follower error over the sweep | 2.48 mV at sf_85 | 2.34 mV at sf_85 |
| largest supply current over the sweep, bias scale 1.19 | 7.34 uA at fs_m40 | 9.15 uA at fs_m40 |
| rising path at rest, at 85 C | 2.73 % at ff_85 | 2.54 % at ff_85 |
| room of the upper loads at rest | 73.5 mV at fs_85 | 56.8 mV at fs_85 |
| MCN's drain-source voltage at -40 C | 153 mV at ss_m40 | 145 mV at ss_m40 |
| overshoot of a 10 mV step at 0.65 V | 17.8 % at sf_m40 | 17.6 % at sf_m40 |

The design misses the same two bounds as fold_pair, the rising path at rest and the small rising step, and meets every other bound that the cases reach.

The table comes from the runs made before the subcircuits carried each finger's drain and source diffusion. study/design/buffer_50p/results.md now comes from `tahsize cases buffer_50p -j 3` on the subcircuit with them, on the working tree over 5bd67c8. There the worst full fall is 4.33 V/us at sf_85, the worst small rise 0.49 V/us at fs_m40 and the overshoot at 0.65 V 18.2 % at sf_m40, and the design misses the same two bounds.

## Floorplan

The upper half sits at the n-well side on top with MP, and the lower half at the substrate side at the bottom with MN. MP and MN end their rows at the output edge on the right, next to the spines. Rows run from the top edge down. D is a dummy of the size of the unit beside it, tied to the row's rail.

| row | kind | groups |
|---|---|---|
| upper_mirror | pfet | MSR MBP. D M3a MFA M4a MFC MRP1 MCZ M8ar M8af MCZ MRP1 MFC M4a MFA M3a D. MP |
| upper_pair | nfet | D M1a M2a M2a M1a D. D M9a M9c M9c M9a D. D MFY MFX MRP2 D. MNZ MKar MKaf |
| upper_detector | nfet | D M6ar M6af D. M7ar M7af MLA. M10a M10c. MBN M5a. MCN MRC MRN |
| control | pfet | MSA MSP. M5b. MKbr MKbf MKbf MKbr. D M6br M6bf D |
| lower_pair | pfet | D M1b M2b M2b M1b D. M7br M7bf MLB. MPF MPB MPG MPG MPB MPF |
| lower_mirror | nfet | MSN MSB. M8br M8bf. M3b MNE M4b MND MNG. MN |

Both input pairs, the followers of the fold and the pfet mirror of the upper half are common-centroid or interdigitated groups with a dummy at each end. The long devices MSA and MSP (L = 20 um), MSN and MSB (L = 16 um) and M10a and M10c (L = 12 um) stand side by side without dummies, as do MPF, MPB and MPG and the nfet mirror of the lower half. At those lengths an edge changes a small part of each device, and dummies of the same size would add about 100 um to rows that are already the longest.

The halves are not exact mirror images. The pfets of the class-AB control share the fourth row with the lower half's detectors, and MSN and MSB stand in the bottom row beside MN.

## Figures

From `signoff run signoff/buffer_50p.toml` at cc01c7e, with `parasitics = "rc"`, before the benches went in:

| figure | value |
|---|---|
| bounding box | 96.91 by 72.745 um |
| area (buffer_50p.area_um2) | 7061.8 um2, against the limit of 10000 um2 |
| transistors of the sizing | 58, drawn as 75 units with 135 fingers |
| dummies | 14 units |
| MIM units | 4, of 22.2 by 22.2 um |
| devices in the extracted netlist | 155 transistors and 4 MIM units |
| drc, lvs, pex, lef, rebuilt | pass |
| wall time of the whole run | 4.8 s, of which pex took 4 s |

## After extraction

`signoff extract signoff/buffer_50p.toml` writes the RC netlist build/extracted/buffer_50p.spice, with 3152 resistors and 1113 capacitors. `tahsize compare buffer_50p tt_27 sf_m40` runs the full step of the topology study from either start on the schematic and on that netlist, and writes study/extraction/buffer_50p.md. The figures below come from its run at cc01c7e. sf_m40 is the study's worst corner for both edges.

| figure | corner | schematic | extracted |
|---|---|---|---|
| rise, 10 to 90 % | tt_27 | 425 ns, 2.64 V/us | 427 ns, 2.62 V/us |
| rise, 10 to 90 % | sf_m40 | 455 ns, 2.46 V/us | 459 ns, 2.44 V/us |
| fall, 90 to 10 % | tt_27 | 200 ns, 5.61 V/us | 244 ns, 4.59 V/us |
| fall, 90 to 10 % | sf_m40 | 179 ns, 6.27 V/us | 280 ns, 4.00 V/us |
| error at the end of the high hold | tt_27 | 1.04 mV | 1.02 mV |
| error at the end of the low hold | tt_27 | -1.91 mV | -1.87 mV |
| supply current at the end of the high hold | tt_27 | 5.95 uA | 5.94 uA |

The figures are those of the step from OUT at 0 V. The rise moves by 2.7 to 4.0 ns. The fall slows by 44 ns at tt_27 and by 101 ns at sf_m40, and still slews at twice the 2 V/us of the specification. The errors and the supply currents at rest move by at most 0.35 mV and 0.33 uA. The schematic's fingers bin as the extracted transistors do, which is why the rise agrees so closely. The fall's loss was taken for wiring. Since the subcircuit carries each finger's drain and source diffusion, `tahsize cases buffer_50p -j 3` on the working tree over 5bd67c8 gives a schematic fall from OUT at 0 V of 244.6 ns, 4.58 V/us, at tt_27 and 169.9 ns, 6.59 V/us, at sf_m40. The junctions thus carry the whole loss at tt_27, while the loss at sf_m40 is the wiring's, and we have not yet found which node carries it.

One extracted full step of tests/cases/run, with ngspice's default solver, takes about 5 min 40 s of one core against 11 s for the schematic. signoff's step bench runs the same netlist with KLU in about 22 s, as the note Quiescent and step benches says.

## Not done

- Antennas and density are not checked, as signoff notes.
- The rows carry no guard rings between the halves beyond their tap strips.
