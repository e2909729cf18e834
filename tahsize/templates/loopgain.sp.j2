* Loop gain with IN at {{ vin }} V and the load in place, broken at the gates on OUT by a probe
* The open copy of the block has the gates on OUT on a seventh port LOOP_FB. VPROBE joins
* LOOP_FB to OUT at 0 V, so the operating point is the closed loop's.
{% include "_circuit.sp.j2" %}
.include {{ open_file }}
VDD vdd 0 {vdd}
VIN in 0 {{ vin }}
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp loop_fb {{ cell }}_open
VPROBE loop_fb out 0 ac 1
CL out 0 {cload}
.control
set num_threads=1
* A loop biased only by leakage crosses unity at tens of hertz, so the sweep starts low.
ac dec 20 0.01 1g
let loop_gain = -v(out)/v(loop_fb)
let magnitude_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
* LAST CROSSING OF UNITY
meas ac crossing_hz when magnitude_db=0 fall=last
meas ac crossing_phase find phase_deg at=$&crossing_hz
meas ac start_phase find phase_deg at=0.01
let pm_deg = 180+crossing_phase
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&crossing_hz"
echo "start_phase_deg = $&start_phase"
.endc
.end
