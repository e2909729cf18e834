* VDD ramps from 0 to 1.8 V in 10 us with IN at 0.7 V, every node starting at 0 V
VDD vdd 0 PWL(0 0 10u {vdd})
VIN in 0 0.7
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
* Steps of up to 1 us change error_mv by less than 0.001 mV from steps of 20 ns.
tran 20n 60u 0 1u uic
* ERROR 50 US AFTER THE RAMP
meas tran end_out find v(out) at=59.9u
let error_mv = 1000*abs(end_out-0.7)
print error_mv
.endc
.end
