* Shared part of the schematic case decks: the block, its bias sources and the load.
* The bias sources scale with the parameter scale, 1 unless a deck alters it.
.include @ROOT@/designs/buffer_50p/buffer_50p.spice
.param scale=1
VDD vdd 0 1.8
IBN vdd ibn {0.5u*scale}
IBP ibp 0 {0.5u*scale}
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 50p
