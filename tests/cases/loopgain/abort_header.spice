* A header in place of signoff's, whose nfet has no fingers, so ngspice's parameter check of
* BSIM4 stops the operating point and the AC sweep of the loopgain deck.
.param vdd=1.8
.param cload=50p
.param vin=0.65
.model nch nmos level=54
.model pch pmos level=54
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 pd=0 as=0 ps=0
M0 d g s b nch w={w*1u} l={l*1u} nf=0
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 pd=0 as=0 ps=0
M0 d g s b pch w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
C0 a b {w*l*2f}
.ends sky130_fd_pr__cap_mim_m3_1
