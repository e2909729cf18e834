* A diode of a B source, fed from V1 through 1 ohm. The B source has no junction
* limiting, so Newton from 0 V first jumps to V1 and then comes down by about 25 mV
* an iteration. From 10 V the first point needs some 370 iterations, past the count
* of 100, while a sweep up from 0 V moves a little at each point.
V1 in 0 0
R1 in a 1
B1 a 0 I=1e-14*(exp(V(a)/0.025)-1)
