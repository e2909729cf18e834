* Full step of the buffer from 0.2 to 1.6 V at 20 us, back at 50 us and up to 0.7 V at 80 us, into the load
* The block's VDD and VSS pins have their own sources. IBN hangs from a separate supply and
* IBP sinks to ground, so the pins carry the block's own currents and the load's only through MP or MN.
* The top of the step sits 0.2 V below VDD, 1.6 V at 1.8 V, so that it follows the supply at the crossings.
* ibscale scales IBN and IBP to the bias that the specification gives at a corner's temperature.
.param low=0.2 high={vdd-0.2}
.param ibscale=1
.csparam low={low} high={high}
VDD vdd 0 {vdd}
VSS vss 0 0
VBIAS bias 0 {vdd}
VIN in 0 PWL(0 {low} 20u {low} 20.01u {high} 50u {high} 50.01u {low} 80u {low} 80.01u 0.7 110u 0.7)
IBN bias ibn {0.5u*ibscale}
IBP ibp 0 {0.5u*ibscale}
X1 vdd vss in out ibn ibp buffer_50p
VLOAD out load 0
CL load 0 {cload}
.control
set num_threads=1
* Steps of 10 ns read boost_rise up to 1.3 % and overshoot_low_mv up to 2.1 % from steps of 5 ns.
tran 5n 110u
let vdd_ua = -1e6*i(vdd)
let vss_ua = 1e6*i(vss)
let load_ua = 1e6*i(vload)
let error_high = abs(v(out)-high)
let error_low = abs(v(out)-low)
* SLEW, 10 TO 90 % OF THE SWING
let swing = high-low
let level10 = low+0.1*swing
let level50 = low+0.5*swing
let level90 = low+0.9*swing
meas tran rise10 when v(out)=$&level10 rise=1 from=20u to=50u
meas tran rise90 when v(out)=$&level90 rise=1 from=20u to=50u
meas tran fall90 when v(out)=$&level90 fall=1 from=50u to=80u
meas tran fall10 when v(out)=$&level10 fall=1 from=50u to=80u
let slew_rise = 0.8e-6*swing/(rise90-rise10)
let slew_fall = 0.8e-6*swing/(fall10-fall90)
* LOAD CURRENT HALFWAY UP AND DOWN
meas tran rise50 when v(out)=$&level50 rise=1 from=20u to=50u
meas tran fall50 when v(out)=$&level50 fall=1 from=50u to=80u
meas tran load_rise_ua find load_ua at=rise50
meas tran load_fall_ua find load_ua at=fall50
* SETTLING TO 0.2 % OF THE STEP
* Each figure is its own measure, which nothing else uses and the bench lists in may_fail,
* so that a step which does not settle in its window voids only its settling row (review R17).
let after_rise_us = 1e6*(time-20u)
let after_fall_us = 1e6*(time-50u)
let band = 0.002*swing
meas tran settle_rise find after_rise_us when error_high=$&band cross=last from=20u to=50u
meas tran settle_fall find after_fall_us when error_low=$&band cross=last from=50u to=80u
* BOOST OF EACH EDGE OVER ITS REST CURRENT
meas tran vss_rest find vss_ua at=19.9u
meas tran vss_peak max vss_ua from=20u to=50u
meas tran vdd_rest find vdd_ua at=49.9u
meas tran vdd_peak max vdd_ua from=50u to=80u
let boost_rise = vss_peak/vss_rest
let boost_fall = vdd_peak/vdd_rest
* ERROR AT THE END OF EACH HOLD, THE STEP TO 0.7 V INCLUDED
meas tran end_high find v(out) at=49.9u
meas tran end_low find v(out) at=79.9u
meas tran end_mid find v(out) at=109.9u
compose ends values abs(end_high-high) abs(end_low-low) abs(end_mid-0.7)
let final_error_mv = 1000*vecmax(ends)
* OVERSHOOT OF EACH STEP PAST ITS LEVEL
meas tran rise_peak max v(out) from=20u to=50u
meas tran fall_peak min v(out) from=50u to=80u
meas tran mid_peak max v(out) from=80u to=110u
let overshoot_high_mv = 1000*(rise_peak-high)
let overshoot_low_mv = 1000*(low-fall_peak)
let overshoot_mid_mv = 1000*(mid_peak-0.7)
print slew_rise slew_fall boost_rise boost_fall load_rise_ua load_fall_ua final_error_mv overshoot_high_mv overshoot_low_mv overshoot_mid_mv
.endc
.end
