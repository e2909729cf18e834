* Quiescent current of the buffer over the input range, the bias sources counted
.param ibscale=1
VDD vdd 0 {vdd}
VIN in 0 PWL(0 0.15 100m {vdd-0.15})
IBN vdd ibn {0.5u*ibscale}
IBP ibp 0 {0.5u*ibscale}
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.option noinit
.control
set num_threads=1
* SLOW RAMP OF THE INPUT FROM 0.15 TO 1.65 V
* The top sits 0.15 V below VDD, 1.65 V at 1.8 V, so that it follows the supply at the crossings.
* In signoff's HSPICE mode ngspice solves every point of a dc sweep from a cold start, which this
* loop does not reach directly, so each point fell back to gmin stepping. A transient carries each
* point over from the one before. At 15 mV/ms the load draws 0.75 nA from VDD, which the figure
* keeps, and steps of at most 300 us come to 4.5 mV of input.
tran 300u 100m
let supply_ua = -1e6*i(vdd)
meas tran iq_ua max supply_ua
.endc
.end
