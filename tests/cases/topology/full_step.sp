* Full steps 0.2 to 1.6 V at 20 us and back at 60 us, from OUT at @START@ V
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/full_step.sp PROCESS TEMP NETLIST=PATH CELL=NAME START=V
* expect: err_start_mv rise_ns slew_rise err_high_mv ripple_high_mv iq_high_ua fall_ns slew_fall err_low_mv ripple_low_mv iq_low_ua
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 1.6 60u 1.6 60.01u 0.2 100u 0.2)
.ic v(out)=@START@
.control
set num_threads=1
tran 5n 100u
let supply_ua = -1e6*i(vdd)
let error_mv = 1000*(v(out)-v(in))
meas tran err_start_mv find error_mv at=19.9u
meas tran rise10 when v(out)=0.34 rise=1 from=20u to=60u
meas tran rise90 when v(out)=1.46 rise=1 from=20u to=60u
meas tran err_high_mv find error_mv at=59.9u
meas tran high_max max v(out) from=50u to=60u
meas tran high_min min v(out) from=50u to=60u
meas tran iq_high_ua find supply_ua at=59.9u
meas tran fall90 when v(out)=1.46 fall=1 from=60u to=100u
meas tran fall10 when v(out)=0.34 fall=1 from=60u to=100u
meas tran err_low_mv find error_mv at=99.9u
meas tran low_max max v(out) from=90u to=100u
meas tran low_min min v(out) from=90u to=100u
meas tran iq_low_ua find supply_ua at=99.9u
let rise_ns = 1e9*(rise90-rise10)
let slew_rise = 1.12e-6/(rise90-rise10)
let ripple_high_mv = 1000*(high_max-high_min)
let fall_ns = 1e9*(fall10-fall90)
let slew_fall = 1.12e-6/(fall10-fall90)
let ripple_low_mv = 1000*(low_max-low_min)
print rise_ns
print slew_rise
print ripple_high_mv
print fall_ns
print slew_fall
print ripple_low_mv
.endc
.end
