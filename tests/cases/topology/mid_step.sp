* Step 0.2 to 0.7 V at 20 us, into the overlap of the pairs, from OUT at @START@ V
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/mid_step.sp PROCESS TEMP NETLIST=PATH CELL=NAME START=V
* expect: err_start_mv err_end_mv ripple_end_mv iq_end_ua
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 0.7 60u 0.7)
.ic v(out)=@START@
.control
set num_threads=1
tran 5n 60u
let supply_ua = -1e6*i(vdd)
let error_mv = 1000*(v(out)-v(in))
meas tran err_start_mv find error_mv at=19.9u
meas tran err_end_mv find error_mv at=59.9u
meas tran end_max max v(out) from=50u to=60u
meas tran end_min min v(out) from=50u to=60u
meas tran iq_end_ua find supply_ua at=59.9u
let ripple_end_mv = 1000*(end_max-end_min)
print ripple_end_mv
.endc
.end
