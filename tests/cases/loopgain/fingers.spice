* A cell in the form of Magic's RC extraction with the fingers of buffer_50p's sizing on OUT
* M2a has 2 x 2 nfet fingers, one instance drawn as m=2, and M2b has 2 x 2 pfet fingers.
.subckt buffer_50p VDD VSS IN OUT IBN IBP
X0 ta OUT__label3xt31 c__a_1606_n4337t5 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1 m=2
X1 ta__a_674_n4337t11 OUT c__a_1606_n4337t3 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X2 c__a_1606_n4337t2 OUT__label3xt32 ta__a_674_n4337t10 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X3 tb__a_782_n11927t12 OUT d__a_1786_n11927t2 VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X4 d__a_1786_n11927t3 OUT__label3xt40 tb__a_782_n11927t11 VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X5 tb__a_782_n11927t10 OUT d__a_1786_n11927t0 VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X6 d__a_1786_n11927t1 OUT tb VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X7 a IN ta VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1 m=4
X8 e IN tb VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1 m=4
X9 OUT__label3xt7 b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10
X10 gp OUT__label3xt24 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
R0 OUT OUT__label3xt31 1.5
R1 OUT OUT__label3xt32 1.5
R2 OUT OUT__label3xt40 2.5
R3 OUT OUT__label3xt7 2.5
R4 OUT OUT__label3xt24 0.5
.ends buffer_50p
