* One pfet of W = 8 um and L = 2 um drawn as one instance, as nf = 2 and as two fingers of 4 um
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/models/finger_width.sp PROCESS TEMP
* The source-gate voltage of 0.55 V puts it in weak inversion, where the binned parameters count most.
* expect: one_w8_na nf2_w8_na two_w4_na half_w16_na
.lib @KIT@ @CORNER@
.temp @TEMP@
VS s 0 1.8
VG g 0 1.25
VONE one 0 1.5
VNF nf 0 1.5
VTWO two 0 1.5
VHALF half 0 1.5
XONE one g s s sky130_fd_pr__pfet_01v8 W=8 L=2
XNF nf g s s sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XTWO_1 two g s s sky130_fd_pr__pfet_01v8 W=4 L=2
XTWO_2 two g s s sky130_fd_pr__pfet_01v8 W=4 L=2
XHALF half g s s sky130_fd_pr__pfet_01v8 W=16 L=2
.control
set num_threads=1
op
let one_w8_na = 1e9*i(vone)
let nf2_w8_na = 1e9*i(vnf)
let two_w4_na = 1e9*i(vtwo)
let half_w16_na = 0.5e9*i(vhalf)
print one_w8_na nf2_w8_na two_w4_na half_w16_na
.endc
.end
