* buffer_50p follower sweep of IN from 0.15 to 1.65 V, schematic
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/schematic/follower_sweep.sp PROCESS TEMP
* expect: error_max error_min error_low error_high size_upper_max
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/schematic/buffer.sp
.temp @TEMP@
VIN in 0 0.9
.control
set num_threads=1
dc vin 0.15 1.65 0.05
let error_mv = 1000*(v(out)-v(in))
let size_mv = abs(error_mv)
meas dc error_max max error_mv
meas dc error_min min error_mv
meas dc error_low find error_mv at=0.15
meas dc error_high find error_mv at=1.65
* The NMOS pair is starved below 0.35 V.
* The sweep reaches 0.35 V a little below it, so the bound sits halfway to the point before.
meas dc size_upper_max max size_mv from=0.325 to=1.65
.endc
.end
