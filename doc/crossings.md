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

CAUSE_TO_COME

## What is left open

- The six crossings that miss stand in signoff/pending until the sized design of the following issues meets them, with no limit cycle at any crossing and a phase margin of at least 45 deg with the sections low and at 1.62 V.
- The study runs the four benches it names. The smallstep, follower, offset and mismatch benches were not run at the crossings.
