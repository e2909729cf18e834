* Loop gain of the buffer with IN at {vin} and the load in place, broken at OUT by a probe
* The loop closes inside the cell, from OUT to the gates of the input pairs M2a and M2b.
* benches/loopgain.py copies the extracted cell as buffer_50p_open, with those gates on a
* seventh port LOOP_FB, names the cell in X1 and writes this deck after the header. VPROBE joins
* LOOP_FB to OUT at 0 V, so the operating point is the closed loop's. The gates draw no DC
* current and load the probe with under 1 pF against the 50 pF on OUT, so the voltage injection
* alone reads the loop gain.
VDD vdd 0 {vdd}
VIN in 0 {vin}
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp loop_fb @CELL@_open
VPROBE loop_fb out 0 ac 1
CL out 0 {cload}
.control
set num_threads=1
op
print v(out) v(in)
* AC FROM 0.01 HZ
* A loop biased only by leakage crosses unity at tens of hertz, so the sweep starts low.
ac dec 20 0.01 1g
let loop_gain = -v(out)/v(loop_fb)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
wrdata loop.txt gain_db phase_deg
.endc
.end
