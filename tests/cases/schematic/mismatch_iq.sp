* buffer_50p largest supply current over the input sweep in one mismatch sample, schematic (second review, case 3)
* Run from the project root: tests/cases/schematic/run tests/cases/schematic/mismatch_iq.sp PROCESS TEMP SEED
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER_mm
.include designs/buffer_50p/buffer_50p.spice
.options seed=SEED
.temp TEMP
VDD vdd 0 1.8
VIN in 0 0.65
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 50p
.control
set num_threads=1
dc vin 0.15 1.65 0.02
let supply_ua = -1e6*i(vdd)
meas dc supply_max max supply_ua
.endc
.end
