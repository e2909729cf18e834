* Quiescent current over a dc sweep of IN, and the overlap where both pairs conduct
{% include "_circuit.sp.j2" %}
VDD vdd 0 {vdd}
VIN in 0 0.15
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp {{ cell }}
CL out 0 {cload}
.save v(in) v(out) i(vdd) {% for vector in nmos_tail + pmos_tail %}{{ vector }} {% endfor %}
.control
set num_threads=1
* SWEEP OF THE INPUT
dc vin 0.15 {{ '%g' % (vdd - 0.15) }} 0.01
let supply_ua = -1e6*i(vdd)
meas dc supply_most max supply_ua
* TAIL CURRENTS OF EACH PAIR
let nmos_tail = {% for vector in nmos_tail %}{{ '+' if not loop.first }}{{ vector }}{% endfor %}
let pmos_tail = abs({% for vector in pmos_tail %}{{ '+' if not loop.first }}{{ vector }}{% endfor %})
* OVERLAP OF THE PAIRS
* A pair conducts where its tail carries half of its largest current over the sweep.
meas dc nmos_top max nmos_tail
meas dc pmos_top max pmos_tail
let nmos_half = nmos_top/2
let pmos_half = pmos_top/2
meas dc nmos_on when nmos_tail=$&nmos_half rise=1
meas dc pmos_off when pmos_tail=$&pmos_half fall=last
let overlap_centre = (nmos_on+pmos_off)/2
echo "iq_ua = $&supply_most"
echo "overlap_low_v = $&nmos_on"
echo "overlap_high_v = $&pmos_off"
echo "overlap_centre_v = $&overlap_centre"
.endc
.end
