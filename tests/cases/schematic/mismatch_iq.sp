* buffer_50p largest supply current over the input sweep in one mismatch sample, schematic (second review, case 3)
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/schematic/mismatch_iq.sp PROCESS TEMP SEED=N
* expect: supply_max
.lib @KIT@ @CORNER@_mm
.include @ROOT@/tests/cases/schematic/buffer.sp
.options seed=@SEED@
.temp @TEMP@
VIN in 0 0.65
.control
set num_threads=1
dc vin 0.15 1.65 0.02
let supply_ua = -1e6*i(vdd)
meas dc supply_max max supply_ua
.endc
.end
