* At rest over a dc sweep of IN: MCN's drain-source voltage, the rising path's net current into B and the room of the upper loads
{% include "_circuit.sp.j2" %}
VDD vdd 0 {vdd}
VIN in 0 0.7
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp {{ cell }}
CL out 0 {cload}
.save v(in) v(out) v(x1.gp) v(x1.b) v(x1.a) v(x1.c) {% for vector in control + source + sink %}{{ vector }} {% endfor %}
.control
set num_threads=1
dc vin 0.15 {{ '%g' % (vdd - 0.15) }} 0.01
* RISING PATH AGAINST MCN
let mcn_na = 1e9*abs({% for vector in control %}{{ '+' if not loop.first }}{{ vector }}{% endfor %})
let source_na = 1e9*abs({% for vector in source %}{{ '+' if not loop.first }}{{ vector }}{% endfor %})
let sink_na = 1e9*abs({% for vector in sink %}{{ '+' if not loop.first }}{{ vector }}{% endfor %})
let share_pct = 100*abs(source_na-sink_na)/mcn_na
meas dc share_most max share_pct
let mcn_vds_mv = 1000*(v(x1.gp)-v(x1.b))
meas dc mcn_vds_least min mcn_vds_mv
* ROOM OF THE UPPER LOADS
* From IN = 0.8 V up, where the NMOS pair conducts, less 4 Ut at the deck's temperature.
let room_a_mv = 1000*({{ '%g' % vdd }}-v(x1.a))
let room_c_mv = 1000*({{ '%g' % vdd }}-v(x1.c))
meas dc room_a min room_a_mv from=0.8 to={{ '%g' % (vdd - 0.15) }}
meas dc room_c min room_c_mv from=0.8 to={{ '%g' % (vdd - 0.15) }}
let load_room_mv = min(room_a, room_c)-4000*{{ '%.6g' % thermal_v }}
echo "rising_rest_pct = $&share_most"
echo "mcn_vds_min_mv = $&mcn_vds_least"
echo "load_room_mv = $&load_room_mv"
.endc
.end
