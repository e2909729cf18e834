* Steps of 10 mV at IN = 0.2, 0.65 and 1.6 V, whose overshoot shows the phase margin
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/small_signal.sp PROCESS TEMP NETLIST=PATH CELL=NAME
* A second-order loop overshoots 23 % at 45 degrees of phase margin and 9 % at 60 degrees.
* expect: overshoot_020_pct overshoot_065_pct overshoot_160_pct
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 PWL(0 0.2 30u 0.2 30.01u 0.21 60u 0.21 60.01u 0.65 90u 0.65 90.01u 0.66 120u 0.66 120.01u 1.6 150u 1.6 150.01u 1.61 180u 1.61)
.ic v(out)=0.2
.control
set num_threads=1
tran 2n 180u
meas tran base_020 find v(out) at=29.9u
meas tran peak_020 max v(out) from=30u to=60u
meas tran end_020 find v(out) at=59.9u
meas tran base_065 find v(out) at=89.9u
meas tran peak_065 max v(out) from=90u to=120u
meas tran end_065 find v(out) at=119.9u
meas tran base_160 find v(out) at=149.9u
meas tran peak_160 max v(out) from=150u to=180u
meas tran end_160 find v(out) at=179.9u
let overshoot_020_pct = 100*(peak_020-end_020)/(end_020-base_020)
let overshoot_065_pct = 100*(peak_065-end_065)/(end_065-base_065)
let overshoot_160_pct = 100*(peak_160-end_160)/(end_160-base_160)
print overshoot_020_pct
print overshoot_065_pct
print overshoot_160_pct
.endc
.end
