* Falling full step of the boosted cell of benches/slewgain.sp, for the bench's step control
* Run in a folder that holds header.spice and cells.spice of a run of the slewgain bench, with the
* option and tran lines under test in place of the placeholder in the control section.
* The cell starts from its operating point at 1.6 V, where the bench's cell has settled after its
* hold of 100 us, so that 4 us before the edge are enough.
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
VSS vss 0 0
VBIAS bias 0 {vdd}
VIN in 0 PWL(0 1.6 4u 1.6 4.01u 0.2 6u 0.2)
IBN bias ibn 0.5u
IBP ibp 0 0.5u
X1 vdd vss in out ibn ibp buffer_50p
CL out 0 {cload}
.control
set num_threads=1
@CONTROL@
* SLEW, 90 TO 10 % OF THE 1.4 V SWING
meas tran fall90 when v(out)=1.46 fall=1 from=4u to=6u
meas tran fall10 when v(out)=0.34 fall=1 from=4u to=6u
let slew_fall = 1.12e-6/(fall10-fall90)
print slew_fall
.endc
.end
