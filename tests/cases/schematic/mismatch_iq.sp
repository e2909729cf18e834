* buffer_50p largest supply current over the input sweep in one mismatch sample, schematic (second review, case 3)
* Run from the project root: tests/cases/schematic/run tests/cases/schematic/mismatch_iq.sp PROCESS TEMP SEED
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER_mm
.include tests/cases/schematic/buffer.sp
.options seed=SEED
.temp TEMP
VIN in 0 0.65
.control
set num_threads=1
dc vin 0.15 1.65 0.02
let supply_ua = -1e6*i(vdd)
meas dc supply_max max supply_ua
.endc
.end
