* Small steps where one pair conducts, 0.2 to 0.4 V at 20 us and 1.6 to 1.0 V at 90 us, {{ 'from rest' if start == 'rest' else 'from OUT at ' ~ start ~ ' V' }}
{% include "_circuit.sp.j2" %}
VDD vdd 0 {vdd}
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 0.4 50u 0.4 50.01u 1.6 90u 1.6 90.01u 1.0 130u 1.0)
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp {{ cell }}
CL out 0 {cload}
{%- if start != 'rest' %}
.ic v(out)={{ start }}
{%- endif %}
.control
set num_threads=1
option trtol=1
tran 10n 130u
* EDGES, 10 TO 90 % OF EACH STEP
meas tran rise_time trig v(out) val=0.22 rise=1 td=20u targ v(out) val=0.38 rise=1 td=20u
meas tran fall_time trig v(out) val=1.54 fall=1 td=90u targ v(out) val=1.06 fall=1 td=90u
let slew_rise = 0.16/rise_time/1e6
let slew_fall = 0.48/fall_time/1e6
echo "slew_rise = $&slew_rise"
echo "slew_fall = $&slew_fall"
.endc
.end
