* Falling step 1.6 to 1.0 V at 20 us, where only the NMOS pair conducts, from OUT at @START@ V
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/small_fall.sp PROCESS TEMP NETLIST=PATH CELL=NAME START=V
* expect: err_start_mv fall_ns slew_fall err_end_mv ripple_end_mv iq_end_ua
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 PWL(0 1.6 20u 1.6 20.01u 1.0 60u 1.0)
.ic v(out)=@START@
.control
set num_threads=1
tran 2n 60u
let supply_ua = -1e6*i(vdd)
let error_mv = 1000*(v(out)-v(in))
meas tran err_start_mv find error_mv at=19.9u
meas tran edge10 when v(out)=1.54 fall=1 from=20u to=60u
meas tran edge90 when v(out)=1.06 fall=1 from=20u to=60u
meas tran err_end_mv find error_mv at=59.9u
meas tran end_max max v(out) from=50u to=60u
meas tran end_min min v(out) from=50u to=60u
meas tran iq_end_ua find supply_ua at=59.9u
let fall_ns = 1e9*(edge90-edge10)
let slew_fall = 0.48e-6/(edge90-edge10)
let ripple_end_mv = 1000*(end_max-end_min)
print fall_ns
print slew_fall
print ripple_end_mv
.endc
.end
