* buffer_50p quiescent current with the bias currents scaled, schematic (second review, case 4)
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/schematic/bias_scale.sp PROCESS TEMP
* expect: supply_max_s078 supply_max_s100 supply_max_s119
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/schematic/buffer.sp
.temp @TEMP@
VIN in 0 0.65
.control
set num_threads=1
* BIAS AT 0.78
alterparam scale = 0.78
reset
dc vin 0.15 1.65 0.02
let supply_ua = -1e6*i(vdd)
meas dc supply_max_s078 max supply_ua
* BIAS AT 1
alterparam scale = 1
reset
dc vin 0.15 1.65 0.02
let supply_ua = -1e6*i(vdd)
meas dc supply_max_s100 max supply_ua
* BIAS AT 1.19
alterparam scale = 1.19
reset
dc vin 0.15 1.65 0.02
let supply_ua = -1e6*i(vdd)
meas dc supply_max_s119 max supply_ua
.endc
.end
