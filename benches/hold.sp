* Full steps of the buffer held for 100 us each, into the load
* IN steps from the low end to the top of the range, back to the low end and then to mid-range.
* Each hold lasts about 13 periods of the loop's crossover near 135 kHz and 30 of the limit cycle
* near 300 kHz that the crossings showed. The range ends sit 0.2 V inside the rails and mid-range
* at VDD / 2, so the levels follow the supply at the crossings.
.param low=0.2 high={vdd-0.2} mid={vdd/2}
VDD vdd 0 {vdd}
VIN in 0 PWL(0 {low} 20u {low} 20.01u {high} 120u {high} 120.01u {low} 220u {low} 220.01u {mid} 320u {mid})
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
* STEP CONTROL
* With the default trtol of 7, steps of at most 100 ns read a limit cycle 26 % large and showed
* one of 57 mV that steps of 5 to 50 ns do not show. With trtol=1 they read within 0.4 % of
* steps of 5 ns, at a quarter of the cost (ss_m40 at 1.62 V and ss_m40 with the capacitors low,
* doc/crossings.md).
option trtol=1
tran 20n 320u 0 100n
let supply_ua = -1e6*i(vdd)
* PEAK TO PEAK OVER THE LAST 50 US OF EACH HOLD
meas tran high_max max v(out) from=70u to=120u
meas tran high_min min v(out) from=70u to=120u
meas tran low_max max v(out) from=170u to=220u
meas tran low_min min v(out) from=170u to=220u
meas tran mid_max max v(out) from=270u to=320u
meas tran mid_min min v(out) from=270u to=320u
let ripple_high_mv = 1000*(high_max-high_min)
let ripple_low_mv = 1000*(low_max-low_min)
let ripple_mid_mv = 1000*(mid_max-mid_min)
compose ripples values ripple_high_mv ripple_low_mv ripple_mid_mv
let ripple_mv = vecmax(ripples)
* MEAN SUPPLY CURRENT OVER THE SAME PARTS
meas tran high_charge integ supply_ua from=70u to=120u
meas tran low_charge integ supply_ua from=170u to=220u
meas tran mid_charge integ supply_ua from=270u to=320u
let supply_high_ua = high_charge/50u
let supply_low_ua = low_charge/50u
let supply_mid_ua = mid_charge/50u
print ripple_mv ripple_high_mv ripple_low_mv ripple_mid_mv supply_high_ua supply_low_ua supply_mid_ua
.endc
.end
