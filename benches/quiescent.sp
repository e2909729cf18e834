* Quiescent current of the buffer over the input range, the bias sources counted
.param ibscale=1
VDD vdd 0 {vdd}
VIN in 0 0.7
IBN vdd ibn {0.5u*ibscale}
IBP ibp 0 {0.5u*ibscale}
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
dc vin 0.15 1.65 0.05
let supply_ua = -1e6*i(vdd)
meas dc iq_ua max supply_ua
.endc
.end
