* buffer_50p full steps, schematic (second review, case 2)
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/schematic/full_step.sp PROCESS TEMP
* 0.2 to 1.6 V at 20 us, back to 0.2 V at 120 us, up to 0.7 V at 220 us, end at 320 us.
* expect: high_end high_supply low_end mid_highest mid_lowest mid_supply_peak
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/schematic/buffer.sp
.temp @TEMP@
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 1.6 120u 1.6 120.01u 0.2 220u 0.2 220.01u 0.7 320u 0.7)
.ic v(out)=0.2
.control
set num_threads=1
tran 20n 320u
meas tran high_end find v(out) at=119u
meas tran high_supply find i(vdd) at=119u
meas tran low_end find v(out) at=219u
meas tran mid_highest max v(out) from=270u to=320u
meas tran mid_lowest min v(out) from=270u to=320u
meas tran mid_supply_peak min i(vdd) from=270u to=320u
.endc
.end
