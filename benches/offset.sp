* Input offset of the buffer in unity gain with IN at {vin}, one mismatch sample a run
VDD vdd 0 {vdd}
VIN in 0 {vin}
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
op
let vos_mv = 1000*(v(out)-v(in))
print vos_mv
.endc
.end
