# Quiescent and step benches

This note describes the benches of the specification that exist so far, which `signoff run signoff/buffer_50p.toml` runs on the RC-extracted netlist of buffer_50p at all 15 corners. The quiescent and step benches came first, and the smallstep, powerup, follower, range, psrr and offset benches followed.

## The benches

| bench | deck | prints |
|---|---|---|
| quiescent | benches/quiescent.sp | iq_ua, the largest total supply current over a DC sweep of IN from 0.15 to 1.65 V in 50 mV steps, with the load in place |
| step | benches/step.sp | slew_rise and slew_fall (10 to 90 % of the 1.4 V swing), settle_rise and settle_fall (to within 0.2 % of the step), boost_rise and boost_fall, final_error_mv, and the load current halfway up and down each edge |
| smallstep | benches/smallstep.sp | slew_rise of the 0.2 to 0.4 V step and slew_fall of the 1.6 to 1.0 V step, 10 to 90 % |
| powerup | benches/powerup.sp | error_mv, the magnitude of OUT - IN 50 us after VDD ramps up in 10 us with IN at 0.7 V and every node at 0 V |
| follower | benches/follower.sp | error_mv, the largest magnitude of OUT - IN over a DC sweep from 0.15 to 1.65 V in 50 mV steps |
| range | benches/range.sp | vout_min_v and vout_max_v with IN at 0 V and at 1.8 V |
| psrr | benches/psrr.sp | psrr_10k_db, the rejection of a small AC signal on VDD at 10 kHz with IN at 0.9 V |
| offset | benches/offset.sp | vos_mv, OUT - IN at the operating point in unity gain with IN at {vin}, one mismatch sample a run |

- The quiescent bench feeds IBN from VDD and sinks IBP to ground with ideal sources, so the supply current counts both. It takes the parameter ibscale, which the row iq_bias_range sets to the ends of the bias range.
- The step bench steps IN from 0.2 to 1.6 V at 20 us, back at 50 us and up to 0.7 V at 80 us. The block's VDD and VSS pins have their own sources and IBN hangs from a separate supply, so boost_rise is the peak current in the VSS pin over its rest value and boost_fall the same in the VDD pin. The load's own current passes neither pin directly. final_error_mv is the largest error at the end of the three holds.
- The configuration adds the plan's two binding rows, boost_rise and boost_fall, each at 10 or more.

## A wrapper that signoff does not take

Review R9 asks for the benches to reach the cell through a one-line wrapper, dut. signoff refuses such a bench. With the wrapper in `[spice] include`, `signoff sim` stopped with "bench quiescent instantiates none of the cells buffer_50p". With `cell = "buffer_50p"` on the bench it stopped with "the deck of bench quiescent does not instantiate buffer_50p". The benches therefore instantiate buffer_50p by name. tests/test_benches.py checks that each bench names the configuration's cell with its six ports, and the row tahsize:wrapper:dut in signoff/pending carries the tool's limit.

## The solver

signoff runs ngspice in its HSPICE mode. In that mode the DC sweep of the extracted netlist falls back to gmin stepping at nearly every point. The sweep at tt_27, in 20 mV steps, was still running after 4.5 minutes inside a signoff run with the default solver, and took 52 s with KLU when its deck ran alone under signoff's .spiceinit. The configuration sets `options = "klu"` under [spice]. `signoff sim signoff/buffer_50p.toml step --corner tt_27` on the configuration of a311d47 then took 22 s.

## Results

From one `signoff run signoff/buffer_50p.toml` on the configuration committed as a311d47, on the extracted netlist with rc parasitics.

| row | worst | corner | limit | spread over the runs |
|---|---|---|---|---|
| iq | 6.35 uA | ff_m40 | at most 10 uA | 5.92 to 6.35 uA, 15 corners |
| iq_mismatch | 6.67 uA | tt_m40, sample 17 | at most 10 uA | 5.70 to 6.67 uA, 40 samples |
| iq_bias_range | 7.36 uA | ff_m40, ibscale 1.19 | at most 10 uA | 4.76 to 7.36 uA, 30 runs |
| slew_rise | 2.41 V/us | ss_m40 | at least 2 V/us | 2.41 to 2.67 V/us |
| slew_fall | 3.99 V/us | sf_m40 | at least 2 V/us | 3.99 to 4.95 V/us |
| boost_rise | 24.2 | fs_m40 | at least 10 | 24.2 to 39.1 |
| boost_fall | 73.9 | ss_m40 | at least 10 | 73.9 to 301 |
| step_final_error | 2.01 mV | ff_85 | at most 5 mV | 0.43 to 2.01 mV |
| settle_rise, stretch | 12.6 us | sf_85 | at most 2 us | 4.2 to 12.6 us, missed at every corner |
| settle_fall, stretch | 21.1 us | fs_85 | at most 2 us | 9.9 to 21.1 us, missed at every corner |

Every binding row that these benches measure is met at every corner and sample. The output settles slowly after slewing, so both stretch rows miss by 2 to 10 times.

A second whole run, on the configuration committed as ed3b39f with the five later benches, gave these rows.

| row | worst | corner | limit | spread over the runs |
|---|---|---|---|---|
| slew_small_rise | 0.148 V/us | ss_m40 | at least 2 V/us | 0.148 to 0.345 V/us, missed at all 15 corners |
| slew_small_fall | 0.433 V/us | fs_85 | at least 2 V/us | 0.433 to 2.09 V/us, missed at 9 corners |
| powerup_error | 0.336 mV | fs_85 | at most 5 mV | 0.213 to 0.336 mV |
| follower_error | 2.40 mV | sf_85 | at most 5 mV | 0.654 to 2.40 mV |
| range_low | 28 uV | fs_85 | at most 0.15 V | 19 to 28 uV |
| range_high | 1.7997 V | sf_85 | at least 1.65 V | 1.7997 V at every corner |
| psrr, stretch | 29.1 dB | least of the corners | no bound | 29.1 to 30.8 dB |

A third whole run, on the configuration committed as 5cb964d, added the offset bench. signoff ran its 40 samples at tt_m40, at IN = 0.2, 0.9 and 1.6 V.

| IN | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| 0.2 V | -0.85 mV | 3.99 mV | -12.8 mV | 11.1 mV |
| 0.9 V | 0.05 mV | 2.32 mV | -6.9 mV | 7.0 mV |
| 1.6 V | 0.10 mV | 2.43 mV | -7.2 mV | 7.4 mV |

The offset row misses at 0.2 V on both sides, where only the PMOS pair conducts, and is met at the other two levels. That run started ngspice 295 times and took 7 min 48 s.

Extraction slows the small steps far more than the full ones. At tt_27 the extracted 0.2 to 0.4 V step slews at 0.298 V/us against 2.93 V/us on the schematic. We have not yet found which node slows them. The comparators that boost a small step work at tens of nanoamperes, so their nodes are the first to look at. The run started ngspice 175 times and took 6 min 40 s of wall time.

The run started ngspice 100 times, 85 for the quiescent bench (15 corners, 30 runs at the two bias ends and 40 mismatch samples) and 15 for the step, and took 4 min 49 s of wall time on 8 cores.

## Checks of the figures

- Each slew rate against the load current halfway along the same edge, C dV/dt, within 10 %. In `pytest -s tests/test_benches.py` at a311d47, on the schematic at tt_27, the load drew 128.9 uA rising and -274.9 uA falling, against 132 and 277 uA from 50 pF times the slew rates. A swapped edge or sign fails.
- The quiescent current against the equations at tt_27, within 10 %. The same run gave 6.10 uA from the bench on the schematic and 5.92 uA from the equations.

- The offset sigma against the equations' Pelgrom estimate at 0.2 V and tt_27, within 25 %. At 5cb964d `signoff sim` on the extracted netlist gave 3.84 mV over its 40 samples, and the equations 3.44 mV.

tests/test_benches.py runs the first two on the schematic through `signoff sim`, and the third on the extracted netlist, which is why `make test` builds the layout before pytest.
