* cell, written by hand for the wiring tests
.subckt cell VDD VSS IN OUT
X0 OUT__label3xt1 IN__label2xt4 VSS VSS sky130_fd_pr__nfet_01v8 w=4
+ l=1
* Pieces of OUT and IN and a net without a label
Cw0 OUT__label3xt1 IN__label2xn1 2e-15
Cw1 OUT__label3xt1 VSS 4e-15
Cw2 a__a_932_n4337n2 IN__label2xt4 1.5f
Cw3 a__a_932_n4337n2 VDD 0.25e-15
* Two pieces of one net
Cw4 OUT__label3xt1 OUT__label3xn7 8e-15
.ends cell
