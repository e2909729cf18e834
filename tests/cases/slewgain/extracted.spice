* small_cell, written by hand in the form that Magic extracts
.subckt small_cell VDD VSS IN OUT IBN IBP
* M8ar
X0 xr__a_474_n6533t1 ga__a_3018_n1593t7 VDD__label0xt80 VDD__label0xt79 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
* M8af, two fingers, the first with drain and source swapped
X1 VDD__label0xt72 gc xf__a_890_n6533t0 VDD__label0xt71 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X2 xf__a_890_n6533t7 gc__a_4394_n1593t9 VDD__label0xt73 VDD__label0xt74 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
* M8br, continued on a second line
X3 xrb__a_4630_n11953t4 d VSS__label1xt14 VSS__label1xt13 sky130_fd_pr__nfet_01v8
+ ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
* M8bf
X4 xfb__a_6150_n11953t2 e VSS__label1xt19 VSS__label1xt18 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
* M3a, on the gate of M8ar with another drain
X5 a__a_932_n4337t0 ga VDD__label0xt26 VDD__label0xt25 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
* MKar, on the drain of M8ar
X6 xr__a_474_n6533t0 z VSS__label1xt34 VSS__label1xt33 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
* the nets of M8br at another length
X7 xrb__a_4630_n11953t9 d__a_1786_n11927t2 VSS__label1xt20 VSS__label1xt21 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
* the gate and source of M8af with its drain on XFB, whose name begins like XF
X8 xfb__a_6150_n11953t1 gc__a_4394_n1593t8 VDD__label0xt46 VDD__label0xt45 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
R0 xr__a_474_n6533t1 xr__a_474_n6533t0 12.5
R1 ga__a_3018_n1593t7 ga 40.2
C0 xr__a_474_n6533t1 gc 1.2e-16
Cw0 xfb__a_6150_n11953t2 VSS 3.4e-16
.ends small_cell
