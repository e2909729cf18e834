* buffer_50p follower sweep at tt_27, schematic
* Run from the project root: ngspice -b tests/cases/schematic/follower_sweep.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tests/cases/schematic/buffer.sp
.temp 27
VIN in 0 0.9
.control
set num_threads=1
dc vin 0.15 1.65 0.05
let error_mv = 1000*(v(out)-v(in))
print error_mv
meas dc error_max max error_mv
meas dc error_min min error_mv
.endc
.end
