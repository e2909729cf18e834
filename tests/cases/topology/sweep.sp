* Follower sweep of IN from 0.15 to 1.65 V and the supply current, at five bias settings
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/sweep.sp PROCESS TEMP NETLIST=PATH CELL=NAME
* IBN and IBP at 0.78, 1 and 1.19 of their values, then IBN alone at 0.9 and 1.1 (review R14).
* expect: err_low_s078 err_high_s078 err_max_s078 iq_max_s078 err_low_s100 err_high_s100 err_max_s100 iq_max_s100 err_low_s119 err_high_s119 err_max_s119 iq_max_s119 err_low_n090 err_high_n090 err_max_n090 iq_max_n090 err_low_n110 err_high_n110 err_max_n110 iq_max_n110
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 0.7
.control
set num_threads=1
* IBN AND IBP AT 0.78
alterparam scale_n = 0.78
alterparam scale_p = 0.78
reset
dc vin 0.15 1.65 0.01
let error_mv = 1000*(v(out)-v(in))
let size_mv = abs(error_mv)
let supply_ua = -1e6*i(vdd)
meas dc err_low_s078 find error_mv at=0.15
meas dc err_high_s078 find error_mv at=1.65
meas dc err_max_s078 max size_mv
meas dc iq_max_s078 max supply_ua
* IBN AND IBP AT 1
alterparam scale_n = 1
alterparam scale_p = 1
reset
dc vin 0.15 1.65 0.01
let error_mv = 1000*(v(out)-v(in))
let size_mv = abs(error_mv)
let supply_ua = -1e6*i(vdd)
meas dc err_low_s100 find error_mv at=0.15
meas dc err_high_s100 find error_mv at=1.65
meas dc err_max_s100 max size_mv
meas dc iq_max_s100 max supply_ua
* IBN AND IBP AT 1.19
alterparam scale_n = 1.19
alterparam scale_p = 1.19
reset
dc vin 0.15 1.65 0.01
let error_mv = 1000*(v(out)-v(in))
let size_mv = abs(error_mv)
let supply_ua = -1e6*i(vdd)
meas dc err_low_s119 find error_mv at=0.15
meas dc err_high_s119 find error_mv at=1.65
meas dc err_max_s119 max size_mv
meas dc iq_max_s119 max supply_ua
* IBN ALONE AT 0.9
alterparam scale_n = 0.9
alterparam scale_p = 1
reset
dc vin 0.15 1.65 0.01
let error_mv = 1000*(v(out)-v(in))
let size_mv = abs(error_mv)
let supply_ua = -1e6*i(vdd)
meas dc err_low_n090 find error_mv at=0.15
meas dc err_high_n090 find error_mv at=1.65
meas dc err_max_n090 max size_mv
meas dc iq_max_n090 max supply_ua
* IBN ALONE AT 1.1
alterparam scale_n = 1.1
reset
dc vin 0.15 1.65 0.01
let error_mv = 1000*(v(out)-v(in))
let size_mv = abs(error_mv)
let supply_ua = -1e6*i(vdd)
meas dc err_low_n110 find error_mv at=0.15
meas dc err_high_n110 find error_mv at=1.65
meas dc err_max_n110 max size_mv
meas dc iq_max_n110 max supply_ua
.endc
.end
