.subckt cell VDD VSS IN OUT
Cw0 OUT__label3xt1 IN__label2xn1 2e-15
Cw1 OUT__label3xt1 4e-15
.ends cell
