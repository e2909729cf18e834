* Full step 0.2 to {vdd-0.2} V at 20 us, back at 50 us and to 0.7 V at 80 us, {{ 'from rest' if start == 'rest' else 'from OUT at ' ~ start ~ ' V' }}
{% include "_circuit.sp.j2" %}
.param low=0.2 high={vdd-0.2}
.csparam low={low} high={high}
VDD vdd 0 {vdd}
VSS vss 0 0
VBIAS bias 0 {vdd}
VIN in 0 PWL(0 {low} 20u {low} 20.01u {high} 50u {high} 50.01u {low} 80u {low} 80.01u 0.7 110u 0.7)
IBN bias ibn 0.5u
IBP ibp 0 0.5u
X1 vdd vss in out ibn ibp {{ cell }}
CL out 0 {cload}
{%- if start != 'rest' %}
.ic v(out)={{ start }}
{%- endif %}
.control
set num_threads=1
* Steps of 5 ns with the default control, as in the step bench. With trtol=1, or with steps of
* 10 ns, the rest current in VDD after the rising edge read 4 to 6 % high at tt_27, and boost_fall with it.
tran 5n 110u
* EDGES, 10 TO 90 % OF THE SWING
let span = high-low
let lower_level = low+0.1*span
let upper_level = low+0.9*span
meas tran rise_time trig v(out) val=$&lower_level rise=1 td=20u targ v(out) val=$&upper_level rise=1 td=20u
meas tran fall_time trig v(out) val=$&upper_level fall=1 td=50u targ v(out) val=$&lower_level fall=1 td=50u
let slew_rise = 0.8*span/rise_time/1e6
let slew_fall = 0.8*span/fall_time/1e6
* BOOST IN THE SUPPLY PIN OF EACH EDGE
* Rising edges draw from VSS, falling edges from VDD, with the load's current left out.
let sink = i(vss)
let source = -i(vdd)
meas tran sink_rest find sink at=19.9u
meas tran sink_peak max sink from=20u to=50u
meas tran source_rest find source at=49.9u
meas tran source_peak max source from=50u to=80u
let boost_rise = sink_peak/sink_rest
let boost_fall = source_peak/source_rest
* ERROR AT THE END OF EACH HOLD
meas tran top_end find v(out) at=49.9u
meas tran bottom_end find v(out) at=79.9u
meas tran middle_end find v(out) at=109.9u
let final_error_mv = 1000*max(max(abs(top_end-high), abs(bottom_end-low)), abs(middle_end-0.7))
echo "slew_rise = $&slew_rise"
echo "slew_fall = $&slew_fall"
echo "boost_rise = $&boost_rise"
echo "boost_fall = $&boost_fall"
echo "final_error_mv = $&final_error_mv"
.endc
.end
