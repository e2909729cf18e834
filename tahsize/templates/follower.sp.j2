* Follower error and offset without mismatch over a dc sweep of IN from 0.15 to {vdd-0.15} V
{% include "_circuit.sp.j2" %}
VDD vdd 0 {vdd}
VIN in 0 0.15
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp {{ cell }}
CL out 0 {cload}
.control
set num_threads=1
* SWEEP OF THE INPUT
* Steps of 50 mV land on 0.2, 0.9 and 1.6 V, the levels of the offset rows.
dc vin 0.15 {{ '%g' % (vdd - 0.15) }} 0.05
let error_mv = 1000*(v(out)-v(in))
let size_mv = abs(error_mv)
meas dc largest_error max size_mv
meas dc offset_low find error_mv at=0.2
meas dc offset_middle find error_mv at=0.9
meas dc offset_high find error_mv at=1.6
echo "error_mv = $&largest_error"
echo "vos_0v2_mv = $&offset_low"
echo "vos_0v9_mv = $&offset_middle"
echo "vos_1v6_mv = $&offset_high"
.endc
.end
