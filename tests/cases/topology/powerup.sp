* VDD ramps from 0 to 1.8 V in 10 us with IN at 0.7 V, every node starting at 0 V
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/powerup.sp PROCESS TEMP NETLIST=PATH CELL=NAME
* expect: err_end_mv ripple_end_mv iq_end_ua
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 PWL(0 0 10u 1.8)
VIN in 0 0.7
.control
set num_threads=1
tran 5n 100u uic
let supply_ua = -1e6*i(vdd)
let error_mv = 1000*(v(out)-v(in))
meas tran err_end_mv find error_mv at=99.9u
meas tran end_max max v(out) from=90u to=100u
meas tran end_min min v(out) from=90u to=100u
meas tran iq_end_ua find supply_ua at=99.9u
let ripple_end_mv = 1000*(end_max-end_min)
print ripple_end_mv
.endc
.end
