* buffer_50p quiescent current with the bias currents scaled, schematic (second review, case 4)
* Run from the project root: tests/cases/schematic/run tests/cases/schematic/bias_scale.sp PROCESS TEMP
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include tests/cases/schematic/buffer.sp
.temp TEMP
VIN in 0 0.65
.control
set num_threads=1
foreach value 0.78 1.0 1.19
  alterparam scale = $value
  reset
  dc vin 0.15 1.65 0.02
  let supply_ua = -1e6*i(vdd)
  meas dc supply_max max supply_ua
end
.endc
.end
