* Two fingers of M1 share the strip of their drain A, M5 is one finger, C one MIM unit.
.subckt cell VDD VSS IN OUT IBN IBP
XM1_1 A IN TA VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=0.58 AS=1.16 PD=4.29 PS=8.58
XM1_2 A IN TA VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=0.58 AS=1.16 PD=4.29 PS=8.58
XM5_1 TA IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XC_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends cell
