* Full step of a buffer_50p netlist with the supplies of benches/step.sp, for the boost of the falling edge
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/schematic/boost_step.sp PROCESS TEMP NETLIST=PATH CELL=NAME
* 0.2 to 1.6 V at 20 us and back at 50 us, as in benches/step.sp. The low hold runs to 130 us so that
* a falling edge without its boost still ends inside it.
* expect: slew_fall boost_fall vdd_rest_ua vdd_peak_ua
.lib @KIT@ @CORNER@
.include @ROOT@/@NETLIST@
.temp @TEMP@
* The block's VDD and VSS pins have their own sources, and IBN hangs from a separate supply.
VDD vdd 0 1.8
VSS vss 0 0
VBIAS bias 0 1.8
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 1.6 50u 1.6 50.01u 0.2 130u 0.2)
IBN bias ibn 0.5u
IBP ibp 0 0.5u
X1 vdd vss in out ibn ibp @CELL@
VLOAD out load 0
CL load 0 50p
.control
set num_threads=1
tran 20n 130u
let vdd_ua = -1e6*i(vdd)
* SLEW, 10 TO 90 % OF THE 1.4 V SWING
meas tran fall90 when v(out)=1.46 fall=1 from=50u to=130u
meas tran fall10 when v(out)=0.34 fall=1 from=50u to=130u
let slew_fall = 1.12e-6/(fall10-fall90)
* BOOST OVER THE REST CURRENT
meas tran vdd_rest_ua find vdd_ua at=49.9u
meas tran vdd_peak_ua max vdd_ua from=50u to=130u
let boost_fall = vdd_peak_ua/vdd_rest_ua
print slew_fall
print boost_fall
.endc
.end
