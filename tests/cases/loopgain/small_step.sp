* Overshoot of a 2 mV step of IN from {vin} in unity gain, for a second reading of the phase margin
* Run in a folder that holds header.spice and cells.spice of a run of the loopgain bench.
* The step is kept at 2 mV so that no comparator of the pairs fires (the lower ones trip near 24 mV).
* The transient starts from the operating point, so 10 us before the step are enough, and the
* output has settled 50 us after it.
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
VIN in 0 PWL(0 {vin} 10u {vin} 10.01u {vin+0.002} 60u {vin+0.002})
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
tran 50n 60u 5u
meas tran start_v find v(out) at=9u
meas tran final_v find v(out) at=59u
meas tran peak_v max v(out) from=10u to=59u
let overshoot = (peak_v-final_v)/(final_v-start_v)
print overshoot
.endc
.end
