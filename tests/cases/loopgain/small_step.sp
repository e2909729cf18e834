* Overshoot of a 2 mV step of IN from {vin} in unity gain, for a second reading of the phase margin
* Run in the folder of a signoff sim run of the loopgain bench, which holds header.spice and cells.spice.
* The step is kept at 2 mV so that no comparator of the pairs fires (the lower ones trip near 24 mV).
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
VIN in 0 PWL(0 {vin} 100u {vin} 100.01u {vin+0.002} 200u {vin+0.002})
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
tran 20n 200u 90u
meas tran start_v find v(out) at=99u
meas tran final_v find v(out) at=199u
meas tran peak_v max v(out) from=100u to=199u
let overshoot = (peak_v-final_v)/(final_v-start_v)
print overshoot
.endc
.end
