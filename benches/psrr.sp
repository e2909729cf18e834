* Rejection of a small signal on VDD at 10 kHz, IN at 0.9 V
VDD vdd 0 dc {vdd} ac 1
VIN in 0 0.9
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
ac dec 10 100 1meg
meas ac gain_10k_db find vdb(out) at=10k
let psrr_10k_db = -gain_10k_db
print psrr_10k_db
.endc
.end
