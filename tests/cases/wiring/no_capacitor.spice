.subckt cell VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends cell
