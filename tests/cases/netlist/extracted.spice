* cell, extracted by Magic
.subckt cell VDD VSS IN OUT IBN IBP
X0 a__a_10_n20t1 IN__label2xt1 ta__a_5_n20t3 VSS__label1xt1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X1 ta__a_5_n20t4 IN__label2xt2 a__a_10_n20t2 VSS__label1xt2 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X2 ta IBN__label4xt1 VSS__label1xt3 VSS__label1xt4 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X3 VSS__label1xt5 VSS__label1xt6 VSS__label1xt5 VSS__label1xt7 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=1
X4 OUT__label3xt2 VSS__label1xt8 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Rw0 a__a_10_n20t1 a__a_10_n20t2 12.5
Cw0 a__a_10_n20t1 VSS__label1xt1 8.8851e-16
.ends cell
