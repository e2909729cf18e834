* Full step of buffer_50p beside its copy without the comparators' on-side copies M8ar, M8af, M8br and M8bf
* benches/slewgain.py writes the copy and fills the three includes. Each cell has its own supplies,
* bias, input and load. The step is the full one of benches/step.sp, 0.2 to 1.6 V at 20 us and back,
* with holds of 100 us instead of 30 us, since the copy slews on the static tails alone, tens of
* times slower.
.include @HEADER@
.include @NETLIST@
.include @UNBOOSTED@

* BOOSTED CELL
VDD_BOOSTED vdd_boosted 0 {vdd}
VSS_BOOSTED vss_boosted 0 0
VBIAS_BOOSTED bias_boosted 0 {vdd}
VIN_BOOSTED in_boosted 0 PWL(0 0.2 20u 0.2 20.01u 1.6 120u 1.6 120.01u 0.2 220u 0.2)
IBN_BOOSTED bias_boosted ibn_boosted 0.5u
IBP_BOOSTED ibp_boosted 0 0.5u
X1 vdd_boosted vss_boosted in_boosted out_boosted ibn_boosted ibp_boosted buffer_50p
CL_BOOSTED out_boosted 0 {cload}

* UNBOOSTED COPY
VDD_UNBOOSTED vdd_unboosted 0 {vdd}
VSS_UNBOOSTED vss_unboosted 0 0
VBIAS_UNBOOSTED bias_unboosted 0 {vdd}
VIN_UNBOOSTED in_unboosted 0 PWL(0 0.2 20u 0.2 20.01u 1.6 120u 1.6 120.01u 0.2 220u 0.2)
IBN_UNBOOSTED bias_unboosted ibn_unboosted 0.5u
IBP_UNBOOSTED ibp_unboosted 0 0.5u
X2 vdd_unboosted vss_unboosted in_unboosted out_unboosted ibn_unboosted ibp_unboosted buffer_50p_unboosted
CL_UNBOOSTED out_unboosted 0 {cload}

.control
set num_threads=1
* At the default trtol of 7 the boosted edges take steps too long for their slew, so trtol=1 sets the
* steps of the edges and 200 ns caps those of the holds.
option trtol=1
tran 20n 220u 0 200n
* EDGES OF THE BOOSTED CELL
meas tran rise10_boosted when v(out_boosted)=0.34 rise=1 from=20u to=120u
meas tran rise90_boosted when v(out_boosted)=1.46 rise=1 from=20u to=120u
meas tran fall90_boosted when v(out_boosted)=1.46 fall=1 from=120u to=220u
meas tran fall10_boosted when v(out_boosted)=0.34 fall=1 from=120u to=220u
* EDGES OF THE COPY
meas tran rise10_unboosted when v(out_unboosted)=0.34 rise=1 from=20u to=120u
meas tran rise90_unboosted when v(out_unboosted)=1.46 rise=1 from=20u to=120u
meas tran fall90_unboosted when v(out_unboosted)=1.46 fall=1 from=120u to=220u
meas tran fall10_unboosted when v(out_unboosted)=0.34 fall=1 from=120u to=220u
* SLEW, 10 TO 90 % OF THE 1.4 V SWING
let slew_rise_boosted = 1.12e-6/(rise90_boosted-rise10_boosted)
let slew_fall_boosted = 1.12e-6/(fall10_boosted-fall90_boosted)
let slew_rise_unboosted = 1.12e-6/(rise90_unboosted-rise10_unboosted)
let slew_fall_unboosted = 1.12e-6/(fall10_unboosted-fall90_unboosted)
print slew_rise_boosted
print slew_fall_boosted
print slew_rise_unboosted
print slew_fall_unboosted
.endc
.end
