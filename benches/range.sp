* Output range with IN at 0 V and at 1.8 V
VDD vdd 0 {vdd}
VIN in 0 0
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
dc vin 0 1.8 1.8
meas dc vout_min_v find v(out) at=0
meas dc vout_max_v find v(out) at=1.8
.endc
.end
