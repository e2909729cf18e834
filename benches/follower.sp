* Follower error over a slow ramp of IN from 0.15 to 1.65 V and back, with the load in place
VDD vdd 0 {vdd}
VIN in 0 PWL(0 0.15 100m 1.65 200m 0.15)
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.option noinit
.control
set num_threads=1
* SLOW RAMP UP AND DOWN
* A transient in place of a dc sweep, which falls back to gmin stepping at every point in signoff's
* HSPICE mode (benches/quiescent.sp). OUT lags IN by about 40 uV at 15 mV/ms, and the ramp runs both
* ways, so the lag adds to an error of either sign.
tran 300u 200m
let size_mv = 1000*abs(v(out)-v(in))
meas tran error_mv max size_mv
.endc
.end
