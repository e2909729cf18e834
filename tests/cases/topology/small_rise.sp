* Rising step 0.2 to 0.4 V at 20 us, where only the PMOS pair conducts, from OUT at @START@ V
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/small_rise.sp PROCESS TEMP NETLIST=PATH CELL=NAME START=V
* expect: err_start_mv rise_ns slew_rise err_end_mv ripple_end_mv iq_end_ua
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 0.4 60u 0.4)
.ic v(out)=@START@
.control
set num_threads=1
tran 2n 60u
let supply_ua = -1e6*i(vdd)
let error_mv = 1000*(v(out)-v(in))
meas tran err_start_mv find error_mv at=19.9u
meas tran edge10 when v(out)=0.22 rise=1 from=20u to=60u
meas tran edge90 when v(out)=0.38 rise=1 from=20u to=60u
meas tran err_end_mv find error_mv at=59.9u
meas tran end_max max v(out) from=50u to=60u
meas tran end_min min v(out) from=50u to=60u
meas tran iq_end_ua find supply_ua at=59.9u
let rise_ns = 1e9*(edge90-edge10)
let slew_rise = 0.16e-6/(edge90-edge10)
let ripple_end_mv = 1000*(end_max-end_min)
print rise_ns
print slew_rise
print ripple_end_mv
.endc
.end
