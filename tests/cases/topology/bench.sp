* Shared part of the topology case decks: one buffer, its bias sources and the load.
* IBN and IBP scale with scale_n and scale_p, 1 unless a deck alters them.
.include @ROOT@/@NETLIST@
.param scale_n=1 scale_p=1
IBN vdd ibn {0.5u*scale_n}
IBP ibp 0 {0.5u*scale_p}
X1 vdd 0 in out ibn ibp @CELL@
CL out 0 50p
