* Shared part of the topology case decks: one candidate, its bias sources and the load.
* IBN and IBP scale with scale_n and scale_p, 1 unless a deck alters them.
.include @ROOT@/study/topology/@CANDIDATE@.spice
.param scale_n=1 scale_p=1
IBN vdd ibn {0.5u*scale_n}
IBP ibp 0 {0.5u*scale_p}
X1 vdd 0 in out ibn ibp @CANDIDATE@
CL out 0 50p
