* Follower error over a DC sweep of IN from 0.15 to 1.65 V, with the load in place
VDD vdd 0 {vdd}
VIN in 0 0.7
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
dc vin 0.15 1.65 0.05
let size_mv = 1000*abs(v(out)-v(in))
meas dc error_mv max size_mv
.endc
.end
