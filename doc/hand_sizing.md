# Hand sizing of buffer_50p

designs/buffer_50p/sizing.toml holds revision 2 of the buffer, the candidate fold_pair that the note "Topology study of revision 2" chooses. We sized it by hand from schematic trial runs and folded it into units and fingers for the layout, with M10a and M10c lengthened from 4 to 12 um (note "Layout of buffer_50p revision 2", section "The design at every corner"). `tahsize views buffer_50p` writes its subcircuit and its Magic script from it. The optimiser of the plan sizes it next.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |
| IN | input | signal input |
| OUT | output | drives the 50 pF load |
| IBN | input | 0.5 uA sunk into the diode MBN |
| IBP | input | 0.5 uA sourced out of the diode MBP |

## Devices

Each unit is one generator cell of the given fingers, and the subcircuit lists one instance a finger. Every nfet has its body on VSS and every pfet on VDD. tests/test_sizing.py checks this table against the sizing.

| device | kind | drain, gate, source | W / L (um) | fingers x units | role |
|---|---|---|---|---|---|
| MBN | nfet | IBN, IBN, VSS | 2 / 4 | 1 x 1 | bias diode on IBN |
| MBP | pfet | IBP, IBP, VDD | 4 / 4 | 1 x 1 | bias diode on IBP |
| M1a | nfet | A, IN, TA | 4 / 1 | 2 x 2 | NMOS input pair, drain A |
| M2a | nfet | C, OUT, TA | 4 / 1 | 2 x 2 | NMOS input pair, gate on OUT, drain C |
| M5a | nfet | TA, IBN, VSS | 1 / 8 | 1 x 1 | upper static tail |
| M3a | pfet | A, GA, VDD | 4 / 2 | 1 x 2 | load of A, gate shifted below A |
| M9a | nfet | VDD, A, GA | 4 / 1 | 2 x 2 | follower from A to GA |
| M10a | nfet | GA, IBN, VSS | 4 / 12 | 1 x 1 | sink of M9a from IBN |
| M4a | pfet | C, GC, VDD | 4 / 2 | 1 x 2 | load of C, gate shifted below C |
| M9c | nfet | VDD, C, GC | 4 / 1 | 2 x 2 | follower from C to GC |
| M10c | nfet | GC, IBN, VSS | 4 / 12 | 1 x 1 | sink of M9c from IBN |
| MFA | pfet | Y, GA, VDD | 4 / 2 | 1 x 2 | fold, copy of I1a |
| MFY | nfet | Y, Y, VSS | 4 / 4 | 1 x 1 | fold, nfet diode |
| MFC | pfet | GP, GC, VDD | 4 / 2 | 1 x 2 | fold, copy of I2a into GP |
| MFX | nfet | GP, Y, VSS | 4 / 4 | 1 x 1 | fold, mirror of I1a out of GP |
| MRP1 | pfet | B, GC, VDD | 4 / 2 | 1 x 2 | rising path, copy of I2a into B |
| MRP2 | nfet | B, Y, VSS | 4 / 4 | 1 x 1 | rising path, mirror of I1a out of B |
| M1b | pfet | E, IN, TB | 4 / 1 | 2 x 2 | PMOS input pair, drain E |
| M2b | pfet | D, OUT, TB | 4 / 1 | 2 x 2 | PMOS input pair, gate on OUT, drain D |
| M5b | pfet | TB, IBP, VDD | 2 / 8 | 1 x 1 | lower static tail |
| M3b | nfet | E, E, VSS | 4 / 4 | 1 x 1 | diode load of E |
| M4b | nfet | D, D, VSS | 4 / 4 | 1 x 1 | diode load of D |
| MNE | nfet | F, E, VSS | 4 / 4 | 1 x 1 | copy of I1b |
| MPF | pfet | F, F, VDD | 4 / 4 | 1 x 2 | pfet diode of that copy |
| MPB | pfet | B, F, VDD | 4 / 4 | 1 x 2 | copy of I1b into B |
| MND | nfet | B, D, VSS | 4 / 4 | 1 x 1 | copy of I2b out of B |
| MSA | pfet | GP, IBP, VDD | 4 / 20 | 1 x 1 | bias of the class-AB control into GP |
| MCN | nfet | GP, VBN, B | 4 / 1 | 1 x 1 | floating class-AB control |
| MSP | pfet | SN, IBP, VDD | 4 / 20 | 1 x 1 | pfet branch from IBP for MSB |
| MSN | nfet | SN, SN, VSS | 4 / 16 | 1 x 1 | nfet diode of that branch |
| MSB | nfet | B, SN, VSS | 4 / 16 | 1 x 1 | bias of the class-AB control out of B |
| MSR | pfet | VBN, IBP, VDD | 2 / 4 | 1 x 1 | replica current from IBP |
| MRC | nfet | VBN, VBN, VR | 4 / 1 | 1 x 1 | replica of MCN |
| MRN | nfet | VR, VR, VSS | 3.75 / 0.5 | 4 x 1 | replica of MN |
| MP | pfet | OUT, GP, VDD | 4 / 0.5 | 15 x 1 | output source |
| MN | nfet | OUT, B, VSS | 4 / 0.5 | 10 x 1 | output sink |
| MCZ | pfet | Z, GC, VDD | 4 / 2 | 1 x 2 | copy of I2a for the upper comparators |
| MNZ | nfet | Z, Z, VSS | 4 / 4 | 1 x 1 | nfet diode of that copy |
| M8ar | pfet | XR, GA, VDD | 4 / 2 | 1 x 1 | upper rising comparator, on-side copy |
| MKar | nfet | XR, Z, VSS | 4 / 2 | 1 x 1 | upper rising comparator, other side |
| M6ar | nfet | XR, XR, VSS | 1 / 1 | 1 x 1 | diode of the upper rising comparator |
| M7ar | nfet | TA, XR, LA | 2.5 / 1 | 4 x 1 | boost into TA |
| M8af | pfet | XF, GC, VDD | 4 / 2 | 1 x 1 | upper falling comparator, on-side copy |
| MKaf | nfet | XF, Y, VSS | 4 / 2 | 1 x 1 | upper falling comparator, other side |
| M6af | nfet | XF, XF, VSS | 1 / 1 | 1 x 1 | diode of the upper falling comparator |
| M7af | nfet | TA, XF, LA | 2.5 / 1 | 4 x 1 | boost into TA |
| MLA | nfet | LA, IBN, VSS | 2.5 / 1 | 4 x 1 | cap on the upper boost from IBN |
| MNG | nfet | G, D, VSS | 4 / 4 | 1 x 1 | copy of I2b for the lower comparators |
| MPG | pfet | G, G, VDD | 4 / 4 | 1 x 2 | pfet diode of that copy |
| M8br | nfet | XRB, D, VSS | 2 / 2 | 1 x 1 | lower rising comparator, on-side copy |
| MKbr | pfet | XRB, F, VDD | 4 / 2 | 1 x 2 | lower rising comparator, other side |
| M6br | pfet | XRB, XRB, VDD | 2 / 1 | 1 x 1 | diode of the lower rising comparator |
| M7br | pfet | TB, XRB, LB | 4 / 1 | 5 x 1 | boost into TB |
| M8bf | nfet | XFB, E, VSS | 2 / 2 | 1 x 1 | lower falling comparator, on-side copy |
| MKbf | pfet | XFB, G, VDD | 4 / 2 | 1 x 2 | lower falling comparator, other side |
| M6bf | pfet | XFB, XFB, VDD | 2 / 1 | 1 x 1 | diode of the lower falling comparator |
| M7bf | pfet | TB, XFB, LB | 4 / 1 | 5 x 1 | boost into TB |
| MLB | pfet | LB, IBP, VDD | 4 / 1 | 6 x 1 | cap on the lower boost from IBP |

| capacitor | top, bottom | W / L (um) | units | role |
|---|---|---|---|---|
| CCA | GP, OUT | 22.2 / 22.2 | 2 | Miller capacitor of the upper half |
| CCB | B, OUT | 22.2 / 22.2 | 2 | Miller capacitor of the lower half |

## What it meets

- The note "Benches of the specification" gives the figures of the whole signoff run on the extracted netlist at all 15 corners, and signoff/pending lists each row that it misses with its worst figure.
- The rows missed are the offset at IN = 0.2 V, the small rising and falling steps, and the crossings at -40 C and 1.62 V, where a limit cycle follows the full steps (note "The crossing study of buffer_50p").
- The figures of the design's own subcircuit on the topology study's cases at every corner are in study/design/buffer_50p/results.md.
