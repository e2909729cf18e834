* Small steps where one pair conducts: 0.2 to 0.4 V at 20 us, and 1.6 to 1.0 V at 90 us after a hold at 1.6 V
VDD vdd 0 {vdd}
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 0.4 50u 0.4 50.01u 1.6 90u 1.6 90.01u 1.0 130u 1.0)
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
* Steps of 10 ns read both slews within 0.5 % of steps of 5 ns, and steps of 20 ns read slew_fall up to 4.3 % low.
tran 10n 130u
* 10 TO 90 % OF EACH STEP
meas tran rise10 when v(out)=0.22 rise=1 from=20u to=50u
meas tran rise90 when v(out)=0.38 rise=1 from=20u to=50u
meas tran fall90 when v(out)=1.54 fall=1 from=90u to=130u
meas tran fall10 when v(out)=1.06 fall=1 from=90u to=130u
let slew_rise = 0.16e-6/(rise90-rise10)
let slew_fall = 0.48e-6/(fall10-fall90)
print slew_rise slew_fall
.endc
.end
