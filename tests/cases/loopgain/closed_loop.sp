* Loop gain of the buffer from its closed-loop response H, as H/(1 - H), with IN at {vin}
* Run in a folder that holds header.spice and cells.spice of a run of the loopgain bench.
* A unity-gain loop gives H = T/(1 + T) when the pairs answer only to IN - OUT, so this reads
* the loop gain without opening the cell.
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
VIN in 0 dc {vin} ac 1
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
ac dec 20 0.01 1g
let closed = v(out)/v(in)
let loop_gain = closed/(1-closed)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
wrdata closed.txt gain_db phase_deg
.endc
.end
