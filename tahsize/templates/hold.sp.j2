* Full steps held for 100 us each, into the load, as in the hold bench
* IN steps from the low end to the top of the range, back to the low end and then to mid-range.
{% include "_circuit.sp.j2" %}
.param low=0.2 high={vdd-0.2} mid={vdd/2}
VDD vdd 0 {vdd}
VIN in 0 PWL(0 {low} 20u {low} 20.01u {high} 120u {high} 120.01u {low} 220u {low} 220.01u {mid} 320u {mid})
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp {{ cell }}
CL out 0 {cload}
.control
set num_threads=1
* The hold bench's step control, measured in the crossing study.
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
let ripple_mv = max(max(ripple_high_mv, ripple_low_mv), ripple_mid_mv)
* MEAN SUPPLY CURRENT OVER THE SAME PARTS
meas tran high_charge integ supply_ua from=70u to=120u
meas tran low_charge integ supply_ua from=170u to=220u
meas tran mid_charge integ supply_ua from=270u to=320u
let hold_supply_ua = max(max(high_charge, low_charge), mid_charge)/50u
echo "ripple_mv = $&ripple_mv"
echo "supply_ua = $&hold_supply_ua"
.endc
.end
