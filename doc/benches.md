# Benches of the specification

This note describes the benches of the specification, which `signoff run signoff/buffer_50p.toml` runs on the RC-extracted netlist of buffer_50p at all 15 corners. Every row of signoff/buffer_50p.limits.toml and of the configuration's project rows now has a bench. The quiescent and step benches came first, then the smallstep, powerup, follower, range, psrr and offset benches, and last the loopgain, mismatch and slewgain benches, which are command benches.

## The benches

| bench | deck | prints |
|---|---|---|
| quiescent | benches/quiescent.sp | iq_ua, the largest total supply current while IN ramps from 0.15 V to 0.15 V below VDD (1.65 V at 1.8 V) in 100 ms, with the load in place |
| step | benches/step.sp | slew_rise and slew_fall (10 to 90 % of the 1.4 V swing), settle_rise and settle_fall (to within 0.2 % of the step), boost_rise and boost_fall, final_error_mv, the overshoot of each of the three steps past its level, and the load current halfway up and down each edge |
| hold | benches/hold.sp | ripple_mv, the largest peak to peak of OUT over the last 50 us of three holds of 100 us after full steps to the top of the range, to the bottom and to mid-range, each hold's own ripple and its mean supply current |
| smallstep | benches/smallstep.sp | slew_rise of the 0.2 to 0.4 V step and slew_fall of the 1.6 to 1.0 V step, 10 to 90 % |
| powerup | benches/powerup.sp | error_mv, the magnitude of OUT - IN 50 us after VDD ramps up in 10 us with IN at 0.7 V and every node at 0 V |
| follower | benches/follower.sp | error_mv, the largest magnitude of OUT - IN while IN ramps from 0.15 to 1.65 V in 100 ms and back |
| range | benches/range.sp | vout_min_v and vout_max_v with IN at 0 V and at 1.8 V |
| psrr | benches/psrr.sp | psrr_10k_db, the rejection of a small AC signal on VDD at 10 kHz with IN at 0.9 V |
| offset | benches/offset.sp | vos_mv, OUT - IN at the operating point in unity gain with IN at {vin}, one mismatch sample a run |
| loopgain | benches/loopgain.py with benches/loopgain.sp | pm_deg and ugf_hz, the least phase margin over the unity-gain crossings of the loop gain and the frequency of that crossing, IN at {vin} |
| mismatch | benches/mismatch.py with benches/mismatch.sp | iq_ua, vos_low_mv and vos_high_mv over 40 mismatch samples drawn at the corner in one ngspice process |
| slewgain | benches/slewgain.py with benches/slewgain.sp | rise_ratio and fall_ratio, the full step's slew rates over those of the same cell without M8ar, M8af, M8br and M8bf |

- The quiescent bench feeds IBN from VDD and sinks IBP to ground with ideal sources, so the supply current counts both. It takes the parameter ibscale, which the row iq_bias_range sets to the ends of the bias range.
- The step bench steps IN from 0.2 to 1.6 V at 20 us, back at 50 us and up to 0.7 V at 80 us. The top of the step sits 0.2 V below VDD, so at the crossings of the supply range it is 1.42 V at 1.62 V and 1.78 V at 1.98 V, and the slew's 10 and 90 % levels and the settling band follow the swing. The quiescent bench's ramp ends 0.15 V below VDD in the same way. The block's VDD and VSS pins have their own sources and IBN hangs from a separate supply, so boost_rise is the peak current in the VSS pin over its rest value and boost_fall the same in the VDD pin. The load's own current passes neither pin directly. final_error_mv is the largest error at the end of the three holds. Like the quiescent bench it takes ibscale, which the rows slew_rise_bias_cold and slew_fall_bias_cold set to 0.78 at the five -40 C corners and slew_rise_bias_hot and slew_fall_bias_hot to 1.19 at the five 85 C corners, the bias that the specification gives at those temperatures.
- The configuration adds the plan's two binding rows, boost_rise and boost_fall, each at 10 or more.
- settle_rise and settle_fall are measures of their own, which no other line of the deck uses, and the bench lists them in `may_fail`. A step that does not settle within its hold then voids only the two settling rows, where a failed measure that other figures rest on voids the whole run of the deck (review R17). The locked rows read step.settle_rise and step.settle_fall, so settling stays in the step deck, as the corrections after the crossing study in the design review of the plan allow. tests/test_benches.py narrows the settling band of a copy of the deck to 1 nV at tt_27 on the schematic, and the slew, boost and final error rows stay met while only the settling rows go unmeasured.

## The hold bench

The hold bench holds OUT after each full step for 100 us, about 13 periods of the loop's crossover and 30 of the limit cycle that the crossing study found near 300 kHz ("The crossing study of buffer_50p"). The project row hold_ripple holds the largest peak to peak over the last 50 us of the three holds at 1 mV. The overshoot of each step stands beside it as the stretch rows overshoot_top, overshoot_bottom and overshoot_mid, with no bound, read by the step bench.

- The hold bench takes steps of at most 100 ns with trtol=1. With the default trtol of 7 the same steps read the cycle at ss_m40 and 1.62 V as 373.6 mV where steps of 5 ns give 296.5 mV, and showed a cycle of 57 mV with the capacitors low at ss_m40 and 1.8 V that steps of 5 to 50 ns do not show. With trtol=1 they read 297.6 mV and no cycle, at 58 s and 16 s of CPU for the two runs. The runs are in "The crossing study of buffer_50p", section "Step control".
- Those steps do not resolve the overshoot, which moved from 177 to 273 mV between steps of 100 and 20 ns at ff_85 and 1.98 V, in the hold deck of the first `make crossings` in the working tree based on f173485 with its overshoot measures, run again with each step limit. The step bench reads the overshoots with steps of 5 ns, as "Steps of the step and smallstep benches" describes.
- signoff takes a figure printed in mV as lacking its prefix when it is as small as a settled hold's 0.03 mV, so the configuration lists ripple_mv and the overshoots in the benches' `as_printed`.

tests/test_benches.py adds a sine of 40 kHz to IN during one hold of a copy of the deck, on the schematic at tt_27. A sine of 0.6 mV in the first hold reads 1.2 mV within 10 % and misses the row, and one of 0.4 mV in the last hold reads 0.8 mV and meets it. Each case also holds the other two holds below 0.2 mV, so the largest of the three is picked in both orders.

## Steps of the step and smallstep benches

The step and smallstep benches keep ngspice's default step control. Without a maximum step in the tran line ngspice caps each step at the tran step, as long as that is shorter than a fiftieth of the run, and trtol stays at 7. We ran both decks with tran steps of 5, 10 and 20 ns at tt_27, ss_m40 and ff_85, with nothing else changed, and took for each bench the largest step that reads every figure of a row within 0.5 % of steps of 5 ns at all three corners.

- The smallstep bench takes steps of 10 ns. They read both slews within 0.46 % of steps of 5 ns, where steps of 20 ns read slew_fall 1.2 to 4.3 % low.
- The step bench takes steps of 5 ns. Steps of 10 ns read boost_rise 0.58 to 1.27 % and overshoot_low_mv 1.70 to 2.13 % away from steps of 5 ns at all three corners, and every other figure within 0.30 %. Steps of 20 ns also move slew_fall, boost_fall, settle_rise and overshoot_mid_mv by more than 0.5 %.
- The settling figures, which feed the stretch rows settle_rise and settle_fall, stay within 0.13 % at 10 ns and 0.65 % at 20 ns, so they did not set the choice. We held them to the same 0.5 % as the other rows.
- boost_rise and overshoot_low_mv are the peak of a short current spike and a short undershoot, which the steps sample. The step deck with steps of 2.5 ns at tt_27 moved them by -0.37 and -0.57 % from steps of 5 ns, and every other figure by at most 0.06 %. Steps of 5 ns thus read the overshoot below the low level to about 0.6 % only.

The figures come from `signoff sim CONFIG step smallstep --corner tt_27,ss_m40,ff_85 -j 3` in the working tree at 5bd67c8. CONFIG is signoff/buffer_50p.toml for the steps of 20 ns. For 5 and 10 ns it is a copy of it in build/ that names copies of the two decks, which differ from the committed ones only in the tran line. The run with steps of 2.5 ns is `signoff sim` of the step bench alone in the same way. Each deck of those runs was run again in its run folder as one ngspice process with signoff's .spiceinit, under /usr/bin/time, and printed every figure as before. The CPU times are the user and system time of those processes, on a machine that ran other simulations on its other cores, so they compare the steps with each other and not with the CPU table of the README.

| row | figure | unit | corner | 5 ns | 10 ns | 20 ns |
|---|---|---|---|---|---|---|
| slew_rise | step.slew_rise | V/us | tt_27 | 2.62007 | 2.61976, -0.01 % | 2.62056, +0.02 % |
| slew_rise | step.slew_rise | V/us | ss_m40 | 2.41052 | 2.41052, 0.00 % | 2.40959, -0.04 % |
| slew_rise | step.slew_rise | V/us | ff_85 | 2.57886 | 2.57874, 0.00 % | 2.57803, -0.03 % |
| slew_fall | step.slew_fall | V/us | tt_27 | 4.58885 | 4.58772, -0.02 % | 4.5705, -0.40 % |
| slew_fall | step.slew_fall | V/us | ss_m40 | 4.21211 | 4.21179, -0.01 % | 4.19303, -0.45 % |
| slew_fall | step.slew_fall | V/us | ff_85 | 4.72933 | 4.72454, -0.10 % | 4.69877, -0.65 % |
| settle_rise | step.settle_rise | us | tt_27 | 10.0647 | 10.0596, -0.05 % | 10.0359, -0.29 % |
| settle_rise | step.settle_rise | us | ss_m40 | 5.54559 | 5.54581, 0.00 % | 5.53567, -0.18 % |
| settle_rise | step.settle_rise | us | ff_85 | 12.2548 | 12.2403, -0.12 % | 12.1747, -0.65 % |
| settle_fall | step.settle_fall | us | tt_27 | 15.9982 | 15.9907, -0.05 % | 15.9819, -0.10 % |
| settle_fall | step.settle_fall | us | ss_m40 | 9.92235 | 9.90991, -0.13 % | 9.8838, -0.39 % |
| settle_fall | step.settle_fall | us | ff_85 | 20.6138 | 20.6093, -0.02 % | 20.6047, -0.04 % |
| boost_rise | step.boost_rise |  | tt_27 | 30.2118 | 30.5969, +1.27 % | 30.2148, +0.01 % |
| boost_rise | step.boost_rise |  | ss_m40 | 24.212 | 24.0417, -0.70 % | 24.9794, +3.17 % |
| boost_rise | step.boost_rise |  | ff_85 | 39.7312 | 39.5001, -0.58 % | 38.9295, -2.02 % |
| boost_fall | step.boost_fall |  | tt_27 | 180.451 | 180.561, +0.06 % | 180.512, +0.03 % |
| boost_fall | step.boost_fall |  | ss_m40 | 72.4088 | 72.4412, +0.04 % | 73.8689, +2.02 % |
| boost_fall | step.boost_fall |  | ff_85 | 296.43 | 296.52, +0.03 % | 300.933, +1.52 % |
| step_final_error | step.final_error_mv | mV | tt_27 | 1.7962 | 1.7965, +0.02 % | 1.7963, +0.01 % |
| step_final_error | step.final_error_mv | mV | ss_m40 | 0.434 | 0.434, 0.00 % | 0.434, 0.00 % |
| step_final_error | step.final_error_mv | mV | ff_85 | 2.0139 | 2.014, 0.00 % | 2.014, 0.00 % |
| overshoot_top | step.overshoot_high_mv | mV | tt_27 | 201 | 200.954, -0.02 % | 200.866, -0.07 % |
| overshoot_top | step.overshoot_high_mv | mV | ss_m40 | 206.669 | 206.569, -0.05 % | 206.206, -0.22 % |
| overshoot_top | step.overshoot_high_mv | mV | ff_85 | 200.521 | 200.503, -0.01 % | 200.488, -0.02 % |
| overshoot_bottom | step.overshoot_low_mv | mV | tt_27 | 17.2296 | 17.5969, +2.13 % | 17.7666, +3.12 % |
| overshoot_bottom | step.overshoot_low_mv | mV | ss_m40 | 26.6968 | 27.1495, +1.70 % | 27.7628, +3.99 % |
| overshoot_bottom | step.overshoot_low_mv | mV | ff_85 | 9.7707 | 9.9364, +1.70 % | 9.8442, +0.75 % |
| overshoot_mid | step.overshoot_mid_mv | mV | tt_27 | 283.979 | 283.793, -0.07 % | 282.385, -0.56 % |
| overshoot_mid | step.overshoot_mid_mv | mV | ss_m40 | 220.543 | 219.897, -0.29 % | 217.713, -1.28 % |
| overshoot_mid | step.overshoot_mid_mv | mV | ff_85 | 239.803 | 239.092, -0.30 % | 236.792, -1.26 % |
| slew_small_rise | smallstep.slew_rise | V/us | tt_27 | 0.299491 | 0.298976, -0.17 % | 0.298474, -0.34 % |
| slew_small_rise | smallstep.slew_rise | V/us | ss_m40 | 0.148301 | 0.148147, -0.10 % | 0.147777, -0.35 % |
| slew_small_rise | smallstep.slew_rise | V/us | ff_85 | 0.289394 | 0.288772, -0.21 % | 0.28819, -0.42 % |
| slew_small_fall | smallstep.slew_fall | V/us | tt_27 | 2.09223 | 2.08668, -0.27 % | 2.00284, -4.27 % |
| slew_small_fall | smallstep.slew_fall | V/us | ss_m40 | 2.02917 | 2.02259, -0.32 % | 1.98807, -2.03 % |
| slew_small_fall | smallstep.slew_fall | V/us | ff_85 | 1.88798 | 1.87926, -0.46 % | 1.8656, -1.19 % |

| bench | corner | CPU at 5 ns | CPU at 10 ns | CPU at 20 ns |
|---|---|---|---|---|
| step | tt_27 | 209.3 s | 107.8 s | 63.4 s |
| step | ss_m40 | 191.0 s | 107.4 s | 57.1 s |
| step | ff_85 | 186.5 s | 106.6 s | 59.0 s |
| smallstep | tt_27 | 202.7 s | 124.6 s | 66.8 s |
| smallstep | ss_m40 | 198.3 s | 149.6 s | 87.4 s |
| smallstep | ff_85 | 192.2 s | 119.6 s | 63.8 s |

Steps of 5 ns cost the step bench about 3.3 times the CPU of steps of 20 ns, and steps of 10 ns cost the smallstep bench about 1.8 times.

With the new steps `signoff sim signoff/buffer_50p.toml step smallstep -j 3`, in a working tree of these repairs over 5bd67c8, whose benches and configuration are those of 4d6f098, ran both benches at all 15 corners in 4,424 s of CPU and 24 min 57 s of wall time on 3 cores, beside other simulations on the machine's other cores. At tt_27, ss_m40 and ff_85 it printed the same figures as the runs above. On a clean clone of 4d6f098, with four benches at a time on a machine that ran nothing else, the step bench took 801 CPU-s and the smallstep bench 487 CPU-s, as the README's table of CPU time gives.

| row | worst | where | limit | corners that miss |
|---|---|---|---|---|
| slew_rise | 2.41 V/us | ss_m40 | at least 2 V/us | none |
| slew_fall | 4.00 V/us | sf_m40 | at least 2 V/us | none |
| settle_rise, stretch | 12.63 us | sf_85 | at most 2 us | all 15 |
| settle_fall, stretch | 21.17 us | fs_85 | at most 2 us | all 15 |
| boost_rise | 24.2 | ss_m40 | at least 10 | none |
| boost_fall | 72.4 | ss_m40 | at least 10 | none |
| step_final_error | 2.01 mV | ff_85 | at most 5 mV | none |
| slew_small_rise | 0.148 V/us | ss_m40 | at least 2 V/us | all 15 |
| slew_small_fall | 0.434 V/us | fs_85 | at least 2 V/us | 6, fs_85, ss_85, tt_85, ff_85, fs_m40 and fs_27 |
| overshoot_top, stretch | 206.7 mV | ss_m40 | no bound | measured, 198.2 to 206.7 mV |
| overshoot_bottom, stretch | 26.7 mV | ss_m40 | no bound | measured, 7.6 to 26.7 mV |
| overshoot_mid, stretch | 332.0 mV | sf_27 | no bound | measured, 173.1 to 332.0 mV |

In the whole run of `.ci/run` on a clean clone of 4406903, with steps of 20 ns, slew_small_fall missed at 9 corners. The three that now meet 2 V/us are ss_m40 at 2.023 V/us, tt_m40 at 2.013 V/us and ff_m40 at 2.002 V/us. The schematic at tt_27 slews the small steps at 3.14 and 2.39 V/us with steps of 10 ns, in `signoff sim signoff/buffer_50p.toml smallstep --corner tt_27 --schematic` in the same working tree.

### Step control with trtol=1

The hold bench reads its holds with `option trtol=1`, so we also ran the step and smallstep decks with that line and steps of 10 and 20 ns, through a copy of the configuration in build/ in a working tree of these repairs over 5bd67c8, whose benches are those of 4d6f098, with `signoff sim CONFIG step smallstep --corner tt_27,ss_m40,ff_85 -j 4`. Against the default control at 5 ns in the table above:

- At 10 ns every figure stays within 0.38 % but boost_rise, which moves by +0.64, -0.59 and -0.88 % at tt_27, ss_m40 and ff_85. The six runs took 519 CPU-s, about 87 s a run, against about 195 s a run of the step deck at 5 ns with the default control. Both were timed with other simulations on the machine's other cores.
- At 20 ns boost_rise moves by up to 2.6 %, the overshoots by 1.0 to 2.0 % and slew_small_fall by 0.9 to 1.1 %. The six runs took 326 CPU-s.

Neither keeps every figure within 0.5 %, so the decks keep the default control. The step deck with trtol=1 at 10 ns is the measured lever on CI's time, at the price of boost_rise's 0.9 %.

## A wrapper that signoff does not take

Review R9 asks for the benches to reach the cell through a one-line wrapper, dut. signoff refuses such a bench. With the wrapper in `[spice] include`, `signoff sim` stopped with "bench quiescent instantiates none of the cells buffer_50p". With `cell = "buffer_50p"` on the bench it stopped with "the deck of bench quiescent does not instantiate buffer_50p". The benches therefore instantiate buffer_50p by name. tests/test_benches.py checks that each bench names the configuration's cell with its six ports, and the row tahsize:wrapper:dut in signoff/pending carries the tool's limit.

## The loop-gain probe

The loop closes inside the cell, from OUT to the gates of the input pairs M2a and M2b, so no probe outside the cell can open it. benches/loopgain.py copies the extracted cell as buffer_50p_open and moves every transistor gate on OUT or on one of its RC pieces to a seventh port, LOOP_FB. It fails unless it moves gates of both kinds. Drains, capacitor plates and wiring on OUT stay where they are.

- The deck benches/loopgain.sp joins LOOP_FB to OUT through VPROBE, a source of 0 V DC and 1 V AC, so the operating point is the closed loop's.
- The loop gain is -v(out) / v(loop_fb). The gates draw no DC current and load the probe side with well under 1 pF against the 50 pF on OUT, so the voltage injection alone reads the loop gain.
- The AC sweep runs from 0.01 Hz to 1 GHz at 20 points a decade, so that a loop biased only by leakage shows a crossover of tens of hertz (review R9). The script fails when the gain is below unity at the start or never falls through it.
- Where the gain crosses unity more than once, the script prints the least margin and its crossing.
- We count the fingers moved to LOOP_FB against designs/<cell>/sizing.toml, honouring m=N, and the script fails unless the nfet and pfet counts equal the fingers times units of the devices with their gate on OUT (M2a and M2b).
- It reads OUT and IN from the deck's operating point and fails when they are more than 50 mV apart. That is ten times the 5 mV follower error and far short of the 0.2 V to a rail where an open loop leaves OUT.
- It fails on a value in the AC data that is not finite, on a loop whose phase at 0.01 Hz lies more than 45 deg from 0, and on a margin outside -180 to 180 deg. A loop of the wrong sense starts at 180 deg. In a run of the whole row through `signoff sim signoff/buffer_50p.toml loopgain --at vin=0.2,0.65,0.7,1.0,1.6` on the working tree over e58e086, the 75 runs started within 1.2 deg of 0 and held OUT within 2.06 mV of IN, with margins from 45.67 to 74.01 deg.
- It fails when the ngspice log holds an error or fatal line, a timestep too small or an aborted or interrupted analysis, even where ngspice ends with code 0, and when ngspice writes no AC data, as the script deletes any loop.txt of an earlier run before ngspice starts.
- The three command benches read ngspice's failure lines through benches/ngspice_log.py beside them, so loopgain, mismatch and slewgain fail on the same lines.

We read the phase margin a second way in tests/test_loopgain.py, at IN = 0.2 V and fs_m40, where the starved half leaves the least output current (review R4). The probe's figures there come from a whole run, copied into tests/fixtures/loopgain, since signoff runs the bench at that point anyway. On that run's models and a fresh extraction of the built layout, tests/cases/loopgain/closed_loop.sp takes the closed-loop response H of the unopened cell and forms H / (1 - H), and tests/cases/loopgain/small_step.sp takes the overshoot of a 2 mV step, which a two-pole loop turns into a margin.

The figures are from `pytest -s tests/test_loopgain.py` on the working tree of 082930f.

| method at 0.2 V and fs_m40 | phase margin | crossover |
|---|---|---|
| probe, the loopgain bench | 74.01 deg | 64.34 kHz |
| closed loop, H / (1 - H) | 73.92 deg | 64.35 kHz |
| overshoot of 0.045 % through a two-pole loop | 74.3 deg | |

The small-step deck now steps at 10 us and ends at 60 us with steps of 50 ns, and in a run of the test on the working tree on top of 84d7b33 gave an overshoot of 0.050 % where the longer deck gave 0.045 %. The test asserts the closed-loop margin within 2 degrees and its crossover within 5 %, and the overshoot's margin within 8 degrees. At the worst point of the row, 0.65 V and sf_m40, the same decks run outside the test on the working tree of 082930f gave 45.67 degrees from the probe, 45.54 from the closed loop and 45.2 from an overshoot of 23.1 %.

## The mismatch bench

signoff draws mismatch only at the typical corner, so the rows iq_mismatch_every_corner, offset_low_every_corner and offset_high_every_corner come from a command bench (review R12). benches/mismatch.py writes a deck from benches/mismatch.sp that reads the kit's mismatch section of the corner (tt_mm, ss_mm, ff_mm, sf_mm or fs_mm) in place of signoff's header, with the corner's temperature and the extracted cell. The circuit is that of the quiescent and offset benches. One ngspice process runs seeds 1 to 40, and each `setseed` and `reset` draws the kit's mismatch parameters anew.

- A first ngspice process solves the nominal operating point with IN at 0.2 V under signoff's header, and the script writes it as nodesets. Each sample's operating point at 0.2 V then converges directly, where it stepped gmin before.
- A transient then ramps IN to 0.9 V in 50 us, to 1.6 V and to 1.65 V, with holds of 150 us. The offset OUT - IN and the supply current are read at 0.2 V from the operating point and at the end of each hold. The current at 1.65 V is added because the current is largest there when cold.
- The script prints iq_ua, the largest current of the 40 samples, and vos_low_mv and vos_high_mv, the least mean - 3 sigma and the greatest mean + 3 sigma over the three levels. Sigma is the sample standard deviation, as in signoff's 3sigma statistic.
- It ends with 1 and one line on stderr when ngspice is missing or fails, when a line of its output begins with "error", reports a fatal error, a timestep too small or an aborted or interrupted analysis, or names no such vector, when the operating point has a line that does not parse or no node of the cell, when a sample lacks a value, when a line does not parse, or when the 40 values of any figure are not all different.

ngspice reads signoff's .spiceinit, so each seed draws the same sample as signoff's own sample of that seed. The bench reads four levels of the input and not the quiescent bench's range, as the row's words say. A ramp over the whole range in each sample would now cost about a second a sample and is not built.

Before the change each sample solved three points of a DC sweep and an operating point, each from a cold start with gmin stepping. `signoff sim` runs of the new bench on the working tree on top of 84d7b33 at four corners, against the whole run at 604467f, gave these figures.

| corner | vos_low_mv before and after | vos_high_mv before and after | iq_ua before and after | largest change of one sample's offset |
|---|---|---|---|---|
| tt_m40 | -12.8269, -12.8275 | 11.1369, 11.1373 | 6.6745, 6.6748 | 0.009 mV |
| ss_m40 | -12.6699, -12.6705 | 11.3218, 11.3222 | 6.4427, 6.4430 | 0.009 mV |
| ff_m40 | -12.9847, -12.9852 | 10.9503, 10.9507 | 6.9441, 6.9444 | 0.008 mV |
| fs_85 | -13.0120, -13.0156 | 10.5636, 10.5681 | 6.6255, 6.6256 | 0.050 mV |

The largest change at fs_85 lies at 0.2 V, where both benches read an operating point, so it is the spread of two converged solutions from different starts. The same spread showed between two DC runs of the old deck that started from different points, up to 0.05 mV at 0.9 V. A whole run took 49 to 68 s a corner, against about 140 s before.

## The slewgain bench

benches/slewgain.py copies the extracted netlist under the name buffer_50p_unboosted and deletes every finger of M8ar, M8af, M8br and M8bf, the comparators' on-side copies and the plan's M8a and M8b. It finds them by kind, W, L and the base names of their drain, gate and source nets, and stops unless it finds as many fingers as designs/buffer_50p/sizing.toml has. Without those copies the comparators' diodes carry nothing and the tails keep their static current. Every other device, resistor and capacitor stays, so both cells have the same sizing and layout, less the gate and junction capacitance of the four copies.

One ngspice run steps both cells side by side, each with its own supplies, bias, input and load, through the full step of benches/step.sp. The holds last 100 us because the copy slews on the static tails alone.

- The bench stops with one line on stderr when SIGNOFF_DIR, SIGNOFF_NETLIST or SIGNOFF_HEADER is missing or empty, when ngspice is not on the PATH, when a slew is zero, negative or not finite, and when the ngspice log holds an error line, a fatal message or an aborted analysis, even where ngspice ends with code 0.
- Without the detectors each edge slews on the rest tail of its own pair over the capacitor of its own gate node. At tt_27 the equations give the tail of M5a over CCA, 0.0644 V/us rising, and the tail of M5b over CCB, 0.0788 V/us falling. tests/test_slewgain.py runs `signoff sim signoff/buffer_50p.toml slewgain --corner tt_27` and holds the bench's slews without the detectors within 30 % of these, so that a factor of 2 or a swapped edge fails. Its run on the working tree over e58e086 gave 0.0797 and 0.0890 V/us, 24 % and 13 % above the hand figures.

The bench takes trtol=1 with steps of at most 200 ns, so that its holds of 100 us stay cheap. tests/test_slewgain.py holds that step control on the boosted cell's falling edge, the fastest of the bench, at tt_27.

- The case tests/cases/slewgain/boosted_fall.sp runs the boosted cell alone, with the bench's supplies, bias, load and levels, on the header and extracted netlist of the test's own run of the bench. It starts from the operating point at 1.6 V and steps IN down 4 us later.
- The test runs it under the bench's own option and tran lines, with the run cut to 6 us and the bench's step limit kept, and again with steps of 5 ns at the default trtol of 7. It holds the two slews within 1 %, and the first within 1 % of the bench's own slew_fall_boosted.
- In `pytest -s tests/test_slewgain.py` on a clean clone of 4d6f098, the case read 4.5911 V/us under the bench's lines and 4.5988 V/us with steps of 5 ns, 0.17 % apart, and the bench itself 4.5864 V/us. The case with steps of 2.5 ns, run outside the test, read 4.5997 V/us.
- With the line `option trtol=1` deleted from the bench, the case read 4.2148 V/us, 8.35 % low, the bench itself 4.2074 V/us, and the test failed. With trtol=1 kept and `tran 200n 220u 0 2u` in the bench, the case read 4.5914 V/us and the test passed, so with trtol=1 the step limit hardly bears on the edge. Neither change was kept.
- The case took 18.5 s of wall time in that run, one ngspice process at a time, and adds about that much CPU to the test file, since the run of the bench that it reads is the one that the test of the rest tails makes anyway.

## The open drain of M8b

The case tests/cases/schematic/boost_step.sp runs the full step on a schematic netlist with the supplies of benches/step.sp, and prints slew_fall and boost_fall. tests/test_m8b_open.py applies tests/faults/m8b_drain_open.patch to a copy of designs/buffer_50p/buffer_50p.spice, which moves the drains of M8br and M8bf to a floating net, and runs the case at tt_27 and sf_m40. It asserts that boost_fall drops below 10, and runs the unpatched netlist at sf_m40 to show the case passing there. The design is not slowed for either figure (review R6). The table is from `pytest -s tests/test_m8b_open.py` on the working tree over 5bd67c8, with the subcircuit that carries each finger's drain and source diffusion, and the unpatched tt_27 row from `tests/cases/run` on the same tree. The run of 082930f without the diffusion gave boost_fall 7.88 and 7.95 on the patched netlist.

| netlist | corner | slew_fall | boost_fall |
|---|---|---|---|
| patched | tt_27 | 0.915 V/us | 7.40 |
| patched | sf_m40 | 0.546 V/us | 7.43 |
| unpatched | tt_27 | 4.557 V/us | 187.3 |
| unpatched | sf_m40 | 6.26 V/us | 91.5 |

With the drains open, slew_fall falls below 2 V/us at both corners, so the slew row catches this fault on the schematic as well as boost_fall does.

## The bias ratio case

MSA and MSB both take their current from IBP, MSB through MSP and MSN, so that a ratio error between IBN and IBP does not reach the offset (review R14). IBN alone feeds the upper tail M5a, the followers' sinks M10a and M10c and the boost's cap MLA. The case tests/cases/offset/ibn_ratio.sp holds the offset bench's conditions without mismatch, scales IBN alone by 0.9, 1 and 1.1 with IBP at 0.5 uA, and prints OUT - IN at IN = 0.2, 0.9 and 1.6 V. We ran it at tt_27 on the netlist that `signoff extract signoff/buffer_50p.toml` wrote from the layout of 5bd67c8, with `tests/cases/run tests/cases/offset/ibn_ratio.sp tt 27 NETLIST=build/extracted/buffer_50p.spice CELL=buffer_50p`. It took 128 CPU-s, since each operating point of the extracted netlist steps gmin in plain ngspice, so it runs outside CI.

| IN | OUT - IN, IBN x 1 | shift at x 0.9 | shift at x 1.1 | hand bound on the shift |
|---|---|---|---|---|
| 0.2 V | -1.894 mV | -0.006 mV | +0.006 mV | 0 |
| 0.9 V | +0.368 mV | -0.038 mV | +0.031 mV | 0.037 mV |
| 1.6 V | +1.078 mV | +0.026 mV | -0.024 mV | 0.108 mV |

The hand bound has two parts.

- The term of review R14 is zero, because IBN feeds neither MSA nor MSB. Had MSB taken IBN, its 0.66 mV for each percent would have moved the offset by 6.6 mV for a 10 % ratio error.
- What remains is the systematic offset of the NMOS half, a current error over gm of M1a and M2a. In weak inversion that gm follows the tail, so a tail 10 % larger or smaller moves this part by at most about 10 % of the offset at that level. At 0.2 V the NMOS pair is cut off and the bound is 0.

At 0.9 V the shift for 0.9 times IBN is 0.038 mV against a bound of 0.037 mV, and every other shift lies within its bound. Each shift is at least 170 times below the 6.6 mV of review R14's arrangement.

## The solver

signoff runs ngspice in its HSPICE mode, and the configuration sets `options = "klu"` under [spice].

In that mode ngspice solves every point of a DC sweep as a new operating point from the devices' start values, and not from the point before. We found this in ngspice's DC transfer-curve source, read through the search tool in a public copy that may differ from the installed version, and the runs agree with it.

- The quiescent bench's deck at tt_27 from the whole run at 604467f, run again outside signoff on the extracted netlist, fell back to gmin stepping at all 31 points and took 23.6 s. The same deck without the HSPICE mode took 2.5 s, with gmin stepping at the first point only.
- A sweep of 0.1 mV from a converged point still fell back to gmin stepping, and neither 1000 iterations a point, gmin, rshunt, abstol, vntol nor reltol changed that.
- The schematic of 84d7b33 behaves the same in runs of cut-down copies. With OUT held by a source the sweep converged directly, and with the loop closed through the NMOS pair alone 24 of 31 points stepped gmin. The cold start of the whole loop is what fails.

The quiescent and follower benches therefore ramp IN slowly in a transient, which carries each point over from the one before, and the mismatch bench starts each sample from nodesets. In `signoff sim` runs on the working tree on top of 84d7b33, with `--samples 0`, against the whole run at 604467f, the figures moved as follows.

| bench | corner | DC sweep | ramp | CPU a run |
|---|---|---|---|---|
| quiescent, iq_ua | tt_27 | 6.0949 uA | 6.0959 uA | 23.6 s before, about 2 s after |
| quiescent, iq_ua | ss_m40 | 5.9254 uA | 5.9297 uA | |
| quiescent, iq_ua | ff_m40 | 6.3523 uA | 6.3531 uA | |
| follower, error_mv | sf_85 | 2.396 mV | 2.444 mV | 22 s before, about 2 s after |
| follower, error_mv | tt_27 | 1.910 mV | 1.956 mV | |
| follower, error_mv | fs_85 | 1.876 mV | 1.903 mV | |

- At 15 mV/ms the load draws 0.75 nA from VDD, which the quiescent figure keeps. The ramp read 0.01 to 0.07 % above the sweep at the three corners, well within the 0.5 % that the change was held to.
- OUT lags IN by about 40 uV. The follower's ramp runs up and back, so the lag adds to an error of either sign, and the figure reads up to 0.05 mV high.

## Results

From one `signoff run signoff/buffer_50p.toml` on the working tree of 082930f, on the extracted netlist with rc parasitics. The run started ngspice 411 times and took 13 min 19 s of wall time on 8 cores. It ended in SIGNOFF FAIL only because two pending rows, phase_margin and iq_mismatch_every_corner, had nothing left under them. With both rows removed, a second whole run on 082930f ended in SIGNOFF OPEN with the same figures. So did the whole run of `.ci/run` on a clean clone of 985ce92, and the whole run of `make signoff` in the working tree at 604467f with no uncommitted changes, which took 15 min 51 s of wall time on 8 cores beside one `signoff sim` of the slewgain bench. The whole run of `.ci/run` on a clean clone of ef46697, after the quiescent, follower, mismatch, slewgain and powerup benches changed as "The solver" describes, gave the same rows met and missed. Its worst figures moved only where those benches read them, to 6.3531 uA for iq, 2.444 mV for follower_error, 6.9444 uA for iq_mismatch_every_corner and 44.57 for slew_gain_fall, and the table below keeps those of 604467f. The whole run of `.ci/run` on a clean clone of 4406903 added the hold bench and the overshoots, whose rows in the table below come from it, and gave every other row's worst figure as ef46697 did. designs/buffer_50p/datasheet.md is written from the whole run of `.ci/run` on a clean clone of 88a665b. Its step bench, with the settling figures as measures of their own, gave the same settling figures as the run on 082930f.

All these runs took steps of 20 ns in the step and smallstep benches. The rows of those benches at their present steps are in "Steps of the step and smallstep benches".

| row | worst | where | limit | status |
|---|---|---|---|---|
| iq | 6.35 uA | ff_m40 | at most 10 uA | met |
| iq_mismatch | 6.67 uA | tt_m40, sample 17 | at most 10 uA | met |
| slew_rise | 2.41 V/us | ss_m40 | at least 2 V/us | met |
| slew_fall | 3.99 V/us | sf_m40 | at least 2 V/us | met |
| phase_margin | 45.67 deg | sf_m40, 0.65 V | at least 45 deg | met, ugf 52 to 199 kHz over 75 runs |
| offset | -12.83 and 11.14 mV | tt_m40, 0.2 V | within 10 mV | missed at 0.2 V only |
| follower_error | 2.40 mV | sf_85 | at most 5 mV | met |
| range_low | 28 uV | fs_85 | at most 0.15 V | met |
| range_high | 1.7997 V | sf_85 | at least 1.65 V | met |
| area | 7061.8 um2 | | at most 10000 um2 | met |
| settle_rise, stretch | 12.6 us | sf_85 | at most 2 us | missed at every corner |
| settle_fall, stretch | 21.1 us | fs_85 | at most 2 us | missed at every corner |
| slew_gain_rise, stretch | 29.2 | ff_m40 | at least 4 | met |
| slew_gain_fall, stretch | 44.7 | sf_m40 | at least 4 | met |
| psrr, stretch | 29.1 dB | least of the corners | no bound | measured, 29.1 to 30.8 dB |
| overshoot_top, stretch | 206.2 mV | ss_m40 | no bound | measured, 198.2 to 206.2 mV |
| overshoot_bottom, stretch | 28.6 mV | fs_m40 | no bound | measured, 7.8 to 28.6 mV |
| overshoot_mid, stretch | 330.4 mV | sf_27 | no bound | measured, 171.0 to 330.4 mV |
| boost_rise | 24.2 | fs_m40 | at least 10 | met |
| boost_fall | 73.9 | ss_m40 | at least 10 | met |
| slew_small_rise | 0.148 V/us | ss_m40 | at least 2 V/us | missed at all 15 corners |
| slew_small_fall | 0.433 V/us | fs_85 | at least 2 V/us | missed at 9 corners |
| step_final_error | 2.01 mV | ff_85 | at most 5 mV | met |
| hold_ripple | 0.132 mV | ss_m40 | at most 1 mV | met |
| powerup_error | 0.336 mV | fs_85 | at most 5 mV | met |
| iq_mismatch_every_corner | 6.94 uA | ff_m40 | at most 10 uA | met |
| iq_bias_range | 7.36 uA | ff_m40, ibscale 1.19 | at most 10 uA | met |
| offset_low_every_corner | -13.52 mV | ff_27 | at least -10 mV | missed at all 15 corners |
| offset_high_every_corner | 11.32 mV | ss_m40 | at most 10 mV | missed at 6 corners |

Every offset miss lies at IN = 0.2 V, where only the PMOS pair conducts. There the sigma of the 40 samples is 3.2 to 4.0 mV over the 15 corners and the mean -0.7 to -2.1 mV. At 0.9 and 1.6 V mean plus and minus 3 sigma stays within 9.4 mV at every corner.

Extraction slows the small steps far more than the full ones. At tt_27 the extracted 0.2 to 0.4 V step slews at 0.298 V/us in the run above, against 2.93 V/us on the schematic in `signoff sim signoff/buffer_50p.toml smallstep --corner tt_27 --schematic` in the working tree at 00305d0. We have not yet found which node slows them. The comparators that boost a small step work at tens of nanoamperes, so their nodes are the first to look at.

## Checks of the figures

- Each slew rate against the load current halfway along the same edge, C dV/dt, within 10 %. In `pytest -s tests/test_benches.py` at a311d47, on the schematic at tt_27, the load drew 128.9 uA rising and -274.9 uA falling, against 132 and 277 uA from 50 pF times the slew rates. A swapped edge or sign fails.
- The quiescent current against the equations at tt_27, within 10 %. The same run gave 6.10 uA from the bench on the schematic and 5.92 uA from the equations.

- The offset sigma against the equations' Pelgrom estimate at 0.2 V and tt_27, within 25 %. At 5cb964d `signoff sim` on the extracted netlist gave 3.84 mV over its 40 samples, and the equations 3.44 mV. The test now reads the mismatch bench's 40 samples at tt_27 from the whole run of ef46697 (tests/fixtures/mismatch), which draw the same samples and gave 3.84 mV too.

- The follower error against the equations' single-pair error at 0.15 and 1.65 V, within 25 %. In `pytest -s tests/test_benches.py` on the working tree of 082930f, on the extracted netlist at sf_85, the bench gave 2.40 mV and the equations -2.76 mV at 0.15 V and 1.45 mV at 1.65 V. The test now reads the bench's figure at sf_85 from the whole run of ef46697 (tests/fixtures/benches), 2.444 mV from the ramp.
- The phase margin against the closed-loop response and the overshoot of a small step, described above.
- The rejection of supply ripple at 10 kHz against a hand estimate. We take the gate of MP as held by the loop, so a ripple on VDD drives a current gm_MP v_dd into OUT, and the closed loop's output impedance at 10 kHz is 1 / (gm_MP + gm_MN) over |1 + T|, with T = f_ugf / j f. In `pytest -s tests/test_benches.py` on the working tree of 082930f, at tt_27 and IN = 0.9 V, the device tables gave gm_MP / (gm_MP + gm_MN) = 0.426, and the loopgain bench a crossover of 148.6 kHz, so the gain from VDD to OUT is 0.426 / 14.9 and the rejection 30.9 dB. The psrr bench gave 30.2 dB, and the whole run of ef46697, which the test now reads, gives 30.2 dB too. tests/test_benches.py asserts the two within 3 dB.

tests/test_benches.py runs the first two on the schematic through `signoff sim`, each into a folder of its own. The loopgain bench at 0.9 V and the second methods of the phase margin run on the extracted netlist, which is why `make test` builds the layout before pytest. The figures that signoff's whole run holds anyway come from the fixtures.
