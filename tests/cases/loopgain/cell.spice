* A small cell in the form of Magic's RC extraction, for the loop-gain bench's netlist edit
.subckt buffer_50p VDD VSS IN OUT IBN IBP
X0 c OUT__label3xt31 ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X1 d OUT tb VDD sky130_fd_pr__pfet_01v8 w=4 l=1
X2 OUT__label3xt7 b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X3 gp OUT__label3xt24 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 xout g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
R0 OUT OUT__label3xt31 1.5
R1 OUT OUT__label3xt7 2.5
.ends buffer_50p
