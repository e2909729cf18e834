* A pfet copy of L = 0.15 um at 1.35 V from a diode of the same size at its own VSG (review R1)
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/models/short_copy.sp PROCESS TEMP
* A plain W/L ratio gives the copy the diode's 100 nA.
* expect: diode_vsg copy_na
.lib @KIT@ @CORNER@
.temp @TEMP@
VS s 0 1.8
IREF g 0 100n
XDIODE g g s s sky130_fd_pr__pfet_01v8 W=4 L=0.15
VCOPY copy 0 0.45
XCOPY copy g s s sky130_fd_pr__pfet_01v8 W=4 L=0.15
.control
set num_threads=1
op
let diode_vsg = 1.8-v(g)
let copy_na = 1e9*i(vcopy)
print diode_vsg copy_na
.endc
.end
