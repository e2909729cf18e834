* buffer_50p quiescent current with the bias currents scaled, schematic (second review, case 4)
* Run from the project root: tests/cases/schematic/run tests/cases/schematic/bias_scale.sp PROCESS TEMP
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include designs/buffer_50p/buffer_50p.spice
.temp TEMP
.param scale=1
VDD vdd 0 1.8
VIN in 0 0.65
IBN vdd ibn {0.5u*scale}
IBP ibp 0 {0.5u*scale}
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 50p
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
