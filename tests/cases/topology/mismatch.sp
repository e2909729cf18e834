* One mismatch sample of a candidate: follower error at three input levels and the supply current over the sweep
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/mismatch.sp PROCESS TEMP NETLIST=PATH CELL=NAME SEED=N
* The kit's mismatch section of the corner is read, so PROCESS tt reads tt_mm.
* expect: err_020_mv err_090_mv err_160_mv iq_max_ua
.lib @KIT@ @CORNER@_mm
.include @ROOT@/tests/cases/topology/bench.sp
.options seed=@SEED@
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 0.7
.control
set num_threads=1
dc vin 0.15 1.65 0.01
let error_mv = 1000*(v(out)-v(in))
let supply_ua = -1e6*i(vdd)
meas dc err_020_mv find error_mv at=0.2
meas dc err_090_mv find error_mv at=0.9
meas dc err_160_mv find error_mv at=1.6
meas dc iq_max_ua max supply_ua
.endc
.end
