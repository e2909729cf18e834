# The crossing study of buffer_50p

The locked table holds buffer_50p at 1.8 V over 15 corners of process and temperature. The kit's 1.8 V devices are used from 1.62 to 1.98 V, and the resistor and capacitor sections of the kit move apart from the fets. This study runs the design's shortest benches once at the crossings that those ranges allow, outside CI, as the plan's section "Crossings" asks.

## The crossings

Every specification file carries the supply range in `[supply]` (min_v = 1.62, max_v = 1.98), and tahsize/spec.py refuses a range outside the kit's 1.62 to 1.98 V or one that leaves out the nominal supply. tahsize/crossings.py makes 13 crossings from the range.

| crossing | process | temperature | VDD | resistor and capacitor sections |
|---|---|---|---|---|
| ss_m40_1v62, sf_m40_1v62, tt_m40_1v62 | ss, sf, tt | -40 C | 1.62 V | typical |
| ff_85_1v62, fs_85_1v62 | ff, fs | 85 C | 1.62 V | typical |
| ff_85_1v98, fs_85_1v98 | ff, fs | 85 C | 1.98 V | typical |
| ss_m40_rc_low, ss_m40_rc_high | ss | -40 C | 1.8 V | low, high |
| sf_m40_rc_low, sf_m40_rc_high | sf | -40 C | 1.8 V | low, high |
| ff_85_rc_low, ff_85_rc_high | ff | 85 C | 1.8 V | low, high |

signoff takes the resistor and capacitor sections together, both low or both high. The MIM capacitors and the extracted wiring therefore move with the resistors.

`make crossings CORES=8` writes build/crossings/NAME/crossings.toml, a configuration that includes signoff/NAME.toml and adds the crossings as corners of their own. It then runs two `signoff sim` for each crossing, one core each. The first runs the quiescent, step and hold benches, and the second the loopgain bench at IN = 0.2, 0.65, 0.7 and 1.0 V and 0.2 V below VDD, which is the locked row's 1.6 V at 1.8 V. signoff judges each row at each crossing against its limit, and the study collects its tables into build/crossings/NAME/results.md. The optimiser's final stage calls the same crossings through `crossings.crossings(spec)` and `crossings.jobs`.

At the crossings the benches' levels follow the supply. The step and hold benches put the top of the range 0.2 V below VDD, 1.42 V at 1.62 V and 1.78 V at 1.98 V, the hold bench puts mid-range at VDD / 2, and the quiescent ramp ends 0.15 V below VDD. At 1.8 V every level is the one of the locked rows.

## Figures

All figures come from `make crossings CORES=5` on a clean clone of 4406903, on the extracted netlist with rc parasitics. With the Python packages and the layout build it took 1,597 s of CPU and 14 min 29 s of wall time, beside a whole `.ci/run` and other simulations on the same 8 cores.

| crossing | iq | slew_rise | slew_fall | boost_fall | step_final_error | hold ripple at top, bottom, mid | mean supply in those holds | overshoot at top, mid | least phase margin |
|---|---|---|---|---|---|---|---|---|---|
| ss_m40_1v62 | 4.85 uA | 2.28 V/us | **1.18 V/us** | **2.86** | **74.1 mV** | **257.8**, 0.12, **297.6 mV** | 9.05, 4.57, 11.04 uA | 215, 282 mV | **43.56 deg** at 0.65 V |
| sf_m40_1v62 | 5.03 uA | 2.29 V/us | **1.41 V/us** | 28.4 | **137.3 mV** | **252.1**, 0.11, **293.1 mV** | 9.72, 4.66, 10.98 uA | 213, 373 mV | **44.62 deg** at 0.65 V |
| tt_m40_1v62 | 5.36 uA | 2.28 V/us | 3.65 V/us | 18.5 | **139.8 mV** | **239.5**, 0.11, **281.5 mV** | 9.35, 4.94, 10.54 uA | 212, 307 mV | 46.71 deg at 0.65 V |
| ff_85_1v62 | 6.03 uA | 2.56 V/us | 3.74 V/us | 175 | 1.39 mV | 0.030, 0.000, 0.000 mV | 5.81, 5.27, 6.01 uA | 201, 290 mV | 47.33 deg at 0.65 V |
| fs_85_1v62 | 6.05 uA | 2.59 V/us | 3.93 V/us | 166 | 1.16 mV | 0.035, 0.000, 0.000 mV | 5.80, 5.39, 6.04 uA | 200, 204 mV | 49.21 deg at 0.65 V |
| ff_85_1v98 | 6.46 uA | 2.59 V/us | 4.97 V/us | 423 | 2.04 mV | 0.031, 0.000, 0.000 mV | 6.20, 5.47, 6.42 uA | 200, 198 mV | 48.37 deg at 0.65 V |
| fs_85_1v98 | 6.51 uA | 2.62 V/us | 5.05 V/us | 401 | 2.67 mV | 0.042, 0.000, 0.000 mV | 6.21, 5.70, 6.47 uA | 195, 218 mV | 54.78 deg at 0.7 V |
| ss_m40_rc_low | 5.93 uA | 2.72 V/us | 4.78 V/us | 74.2 | 0.44 mV | 0.022, 0.131, 0.000 mV | 5.90, 5.24, 5.63 uA | 206, 248 mV | **43.82 deg** at 0.65 V |
| ss_m40_rc_high | 5.93 uA | 2.15 V/us | 3.72 V/us | 72.2 | 0.43 mV | 0.021, 0.135, 0.000 mV | 5.90, 5.24, 5.63 uA | 206, 192 mV | 50.51 deg at 0.65 V |
| sf_m40_rc_low | 5.92 uA | 2.75 V/us | 4.53 V/us | 79.7 | 0.44 mV | 0.019, 0.123, 0.000 mV | 5.90, 5.14, 5.57 uA | 206, 336 mV | **42.22 deg** at 0.65 V |
| sf_m40_rc_high | 5.92 uA | 2.18 V/us | 3.53 V/us | 77.2 | 0.43 mV | 0.019, 0.126, 0.000 mV | 5.90, 5.14, 5.57 uA | 206, 269 mV | 48.85 deg at 0.65 V |
| ff_85_rc_low | 6.24 uA | 2.92 V/us | 5.36 V/us | 296 | 2.02 mV | 0.031, 0.000, 0.000 mV | 6.00, 5.36, 6.24 uA | 200, 257 mV | **44.31 deg** at 0.65 V |
| ff_85_rc_high | 6.24 uA | 2.30 V/us | 4.17 V/us | 298 | 1.82 mV | 0.031, 0.000, 0.000 mV | 6.00, 5.36, 6.24 uA | 200, 215 mV | 51.01 deg at 0.65 V |

Figures in bold miss their row. 14 of the 182 rows judged at the crossings miss, at six crossings, and each of the six stands in signoff/pending as tahsize:crossing:buffer_50p/NAME with its figures. Every crossing meets iq, iq_bias_range, slew_rise and boost_rise. The settling stretch rows miss at every crossing, as they do at the locked corners.

- Cold at 1.62 V the buffer falls into a limit cycle of 240 to 300 mV peak to peak after the full steps to the top of the range and to mid-range, at ss, sf and tt. The hold after the falling step to 0.2 V stays quiet. The step bench's holds of 30 us are already in the cycle, which gives its final error of 74 to 140 mV, and at ss_m40 a rest current of 29.5 uA in the VDD pin before the falling edge, so that boost_fall reads 2.86. The quiescent ramp does not start the cycle.
- With the resistor and capacitor sections low the phase margin at 0.65 V falls to 42.2 to 44.3 deg at sf_m40, ss_m40 and ff_85. The high sections raise it to 48.9 to 51.0 deg and slow the full rising step to 2.15 to 2.30 V/us.
- Hot at either end of the supply range every row is met.
- The rising full step overshoots by 195 to 215 mV at every crossing, to within a few millivolts of VDD. The step from 0.2 to 0.7 V overshoots by 192 to 373 mV. The locked corners give 198 to 206 mV and 171 to 330 mV in the whole run of `.ci/run` on a clean clone of 4406903. No row bounds either.

## Step control

The hold bench's first version took steps of at most 100 ns with ngspice's default trtol of 7. We ran its deck at two crossings with other step limits, from the run folders of the first `make crossings` in the working tree based on f173485, each run one ngspice process with signoff's settings. The runs of 50, 10 and 5 ns printed every 5 ns, the others every 20 ns.

| maximum step | ss_m40_1v62, largest ripple | CPU | ss_m40_rc_low, largest ripple | CPU |
|---|---|---|---|---|
| 100 ns | 373.6 mV | 49.7 s | 57.0 mV | 29.5 s |
| 50 ns | 319.8 mV | 56.3 s | 0.131 mV | 28.6 s |
| 20 ns | 300.9 mV | 77.5 s | 0.131 mV | 59.6 s |
| 10 ns | 296.6 mV | 116.1 s | 0.131 mV | 112.3 s |
| 5 ns | 296.5 mV | 229.9 s | | |
| 100 ns, trtol=1 | 297.6 mV | 58.1 s | 0.131 mV | 16.4 s |
| 50 ns, trtol=1 | 297.6 mV | 52.1 s | 0.131 mV | 23.1 s |

The default step control read the cycle 26 % large at 100 ns and made one of 57 mV with the capacitors low, where finer steps show none. With trtol=1 the steps of 100 ns read within 0.4 % of those of 5 ns, and the committed hold bench uses them. Its 15 runs at the locked corners took 256 s of CPU in `signoff sim signoff/buffer_50p.toml hold -j 1` at 4406903.

## The limit cycle

We took the hold bench's deck of the crossing ss_m40_1v62 from the first `make crossings`, in the working tree based on f173485, whose extracted netlist is the one at 4406903. We ran changed copies of the deck and of its extracted netlist, one ngspice process each with signoff's settings and steps of 10 ns unless a line says otherwise. These runs were made outside the project's commands and are not committed. The extracted devices were mapped back to the schematic by type, gate, bulk, source and drain nets, W and L. 135 of the 155 matched one to one and the other 20 are the dummies.

### The cycle

| level | OUT | peak to peak | period | supply mean, peak |
|---|---|---|---|---|
| top, 1.42 V | 1.318 to 1.576 V | 257.8 mV | 3.76 us | 9.12 uA, 82.1 uA |
| mid-range, 0.81 V | 0.679 to 0.976 V | 296.6 mV | 3.41 us | 10.38 uA, 96.2 uA |

Steps of 5 ns, started inside the cycle, gave 296.5 mV and 3.39 us at mid-range, and reltol=1e-4 gave 297.2 mV. An operating point at 0.81 V followed by 200 us with IN constant stays quiet, within 0.1 mV at 4.60 uA. Current pulses into OUT that moved it by up to +204 and -254 mV did not start the cycle either. Only the full steps start it, and then it lasts as long as the input is held. The fall to 0.2 V does not start it, since the PMOS pair conducts there.

### Which devices switch

At mid-range and at the top of the range at 1.62 V only the NMOS half conducts. The PMOS pair carries 3 nA at 0.81 V and nothing at 1.42 V. The upper half holds OUT alone on its static tail of 122 nA, with its two comparators on XR and XF and the boost M7ar and M7af into TA, whose current MLA caps.

Over one period at mid-range these devices go from off to microamperes.

| devices | least and largest current over a period |
|---|---|
| M6ar, M6af, the comparators' diodes | below 1e-14 A, 3.0 and 3.5 uA |
| M7ar, M7af, the boost | below 1e-11 A, 4.7 and 4.9 uA |
| MLA, the boost's cap | 0.013 nA, 4.84 uA |
| M8ar, M8af, the on-side copies | 1.4 and 2.3 nA, 3.1 and 3.6 uA |
| MKar, MKaf, the other side's copies | 0.09 and 0.66 nA, 2.2 and 3.7 uA |
| M9a, M9c, the followers of A and C | cut off, 3.0 and 4.2 uA |
| MP, MN | 14 and 4.4 nA, 84 and 140 uA |

The lower half's comparators and boost M8br, M8bf, M6br, M6bf, M7br and M7bf stay below 10 nA throughout.

One period runs in four phases. OUT sits 166 mV above IN for about 1.5 us while XF charges from 0 to 0.8 V at about half the tail. M6af and M7af then turn on, the boost of 4.8 uA flows into M2a, GC falls and MFC and MRP1 turn MP off and MN on, and OUT falls in about 0.2 us. MKaf, fed from GA through MFA and Y, resets XF and ends the boost. OUT then sits 131 mV below IN while XR charges, and the rising comparator fires the same sequence through M1a, MFX and MRP2, with MP carrying 84 uA into the load.

### Mechanism

The cycle is a relaxation oscillation of the upper half's comparators and boost, and not the small-signal follower loop. Each boosted edge ends when the other side's copy outgrows the on-side copy. By then A or C has fallen far enough to cut off M9a or M9c, and GA or GC slews back only on the 0.48 uA of M10a or M10c. After the boost only the static tail pulls GP and B back, so the output device that is still on carries OUT 130 to 165 mV past IN. The opposite comparator then sees a pair unbalanced by that error, charges its node to its diode's threshold in about 1.5 us and fires the next edge. That is shorter than the linear loop needs to take back 150 mV on 122 nA into the compensation capacitors, so each boosted edge sets up the next.

It shows only at low supply and cold, where the output stage's rest current is least. At ss_m40 and 1.62 V, GP - B = VDD - VSG_MP - VGS_MN is 19 to 22 mV, below the plan's floor of 4 Ut (about 80 mV) for MCN, and MP and MN rest at 1.67 uA against 2.6 to 2.9 uA at 1.8 V. At mid-range the cycle stops where that rest current reaches about 2.5 uA. MSR doubled at 1.70 V raised MN's rest current from 2.43 to 3.93 uA and removed the cycle, while at 1.62 V MSR doubled or four times wider reached only 1.92 and 2.06 uA and left it. At 1.62 V and cold the output stage has no headroom for more rest current.

### Which extracted nets set the onset

The schematic does not cycle at ss_m40 at any supply from 1.62 to 1.80 V in steps of 20 mV, nor at tt_m40, sf_m40 or fs_m40 at 1.62 V (`signoff sim ... hold --schematic`, at most 0.07 mV). The extracted netlist cycles at all four at 1.62 V. Started inside the cycle, the schematic's excursions of OUT - IN decay as -150, +174, -50, +51, -36 and +8 mV, so it lies within a few femtofarads of the cycle.

We started each copy from a state inside the cycle and read the peak to peak at mid-range 40 to 60 us later.

| change | peak to peak |
|---|---|
| extracted netlist as it is | 296.6 mV |
| every wiring capacitance removed | 0.0 mV |
| every wiring capacitance halved, doubled | 283.5, 294.5 mV |
| every wiring resistance set to 1 mOhm | 294.0 mV |
| junction areas and perimeters removed | 296.8 mV |
| only C's 9.9 fF to the rails kept | 173.6 mV |
| only the 23.9 fF between XR and XF kept | 209.7 mV |
| only XR's and XF's 32.5 fF to the rails kept | 0.0 mV |
| C, XR and XF without capacitance, the rest kept | 0.0 mV |
| schematic with 5, 10, 20 fF from C to VSS | 0.0, 132.0, 186.5 mV |
| schematic with 10, 20, 40 fF between XR and XF | 0.0, 0.0, 203.1 mV |
| schematic with 50, 100, 200 fF from each of XR and XF to VSS | 222.7, 251.2, 0.0 mV |

The nets that set the onset are C, the drain of M2a whose fall cuts off M9c, and the comparators' outputs XR and XF with their coupling. These capacitances time the end of each boosted edge. 10 fF on C, or 40 fF between XR and XF, lets the overshoot repeat where the schematic's dies out. The effect is not monotonic, since 200 fF on XR and XF removes the cycle again by slowing the comparators.

### Range in supply and temperature

| ss, cold | mid-range | top of the range |
|---|---|---|
| VDD at -40 C, extracted, from the step | cycles up to 1.745 V, dies slowly at 1.75 V, gone at 1.755 V | cycles up to 1.70 V with steps of 10 ns, up to 1.66 V in `signoff sim` |
| temperature at 1.62 V | cycles at -40, -30, -20 and 0 C, not at 27 C | cycles at -20 C, not at 0 C |

At 1.8 V the margin is therefore about 45 mV of supply at ss_m40, and the locked corners hold 0.13 mV at worst in the whole run of `.ci/run` on a clean clone of 4406903.

### What would remove it

One trial halved MLA, removing two of its four fingers from a copy of the extracted netlist, at ss_m40 and 1.62 V. The cycle was gone at 1.62, 1.66, 1.70 and 1.74 V, and the mid-range overshoot fell to 177 mV. The rising 10 to 90 % time of the full step doubled from 0.43 to 0.85 us, about 1.4 V/us on the 1.22 V swing, which would miss slew_rise. Adding 200 fF from each of XR and XF to VSS also removed the cycle. A static tail twice as large, or on-side copies M8ar and M8af of half width, left it.

The levers for the sizing of the following issues are the boost's cap against what the static loop can take back, the comparators' set and reset time, and the output stage's headroom at 1.62 V and -40 C, GP - B above 4 Ut with a rest current near 2.5 uA. In the layout C's wiring and the coupling of XR to XF move the margin, but the schematic alone is within 10 fF of the cycle.

## What is left open

- The six crossings that miss stand in signoff/pending until the sized design of the following issues meets them, with no limit cycle at any crossing and a phase margin of at least 45 deg with the sections low and at 1.62 V.
- The study runs the four benches it names. The smallstep, follower, offset and mismatch benches were not run at the crossings.
