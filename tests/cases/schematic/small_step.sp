* buffer_50p steps that stay near one end of the range, schematic (second review, case 1)
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/schematic/small_step.sp PROCESS TEMP
* Rising 0.2 to 0.4 V at 20 us, then falling 1.6 to 1.0 V at 140 us, each held 100 us.
* expect: rise_90 rise_end fall_90 fall_end supply_end
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/schematic/buffer.sp
.temp @TEMP@
VIN in 0 PWL(0 0.2 20u 0.2 20.01u 0.4 120u 0.4 120.01u 1.6 140u 1.6 140.01u 1.0 240u 1.0)
.ic v(out)=0.2
.control
set num_threads=1
tran 20n 240u
meas tran rise_90 when v(out)=0.38 rise=1 from=20u to=120u
meas tran rise_end find v(out) at=119u
meas tran fall_90 when v(out)=1.06 fall=1 from=140u to=240u
meas tran fall_end find v(out) at=239u
meas tran supply_end find i(vdd) at=239u
.endc
.end
