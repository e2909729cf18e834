* Offset of buffer_50p in unity gain with IBN alone scaled, on the extracted netlist (review R14)
* Run from the project root with PDK_ROOT set, after signoff extract signoff/buffer_50p.toml:
*   tests/cases/run tests/cases/offset/ibn_ratio.sp tt 27 NETLIST=build/extracted/buffer_50p.spice CELL=buffer_50p
* The offset bench's conditions without mismatch. IBP stays at 0.5 uA.
* expect: vos_n090_v020 vos_n090_v090 vos_n090_v160 vos_n100_v020 vos_n100_v090 vos_n100_v160 vos_n110_v020 vos_n110_v090 vos_n110_v160
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 0.2
.control
set num_threads=1
* IBN AT 0.9 TIMES
alterparam scale_n = 0.9
reset
alter vin dc = 0.2
op
let vos_n090_v020 = 1000*(v(out)-v(in))
print vos_n090_v020
alter vin dc = 0.9
op
let vos_n090_v090 = 1000*(v(out)-v(in))
print vos_n090_v090
alter vin dc = 1.6
op
let vos_n090_v160 = 1000*(v(out)-v(in))
print vos_n090_v160
* IBN AT 1 TIMES
alterparam scale_n = 1
reset
alter vin dc = 0.2
op
let vos_n100_v020 = 1000*(v(out)-v(in))
print vos_n100_v020
alter vin dc = 0.9
op
let vos_n100_v090 = 1000*(v(out)-v(in))
print vos_n100_v090
alter vin dc = 1.6
op
let vos_n100_v160 = 1000*(v(out)-v(in))
print vos_n100_v160
* IBN AT 1.1 TIMES
alterparam scale_n = 1.1
reset
alter vin dc = 0.2
op
let vos_n110_v020 = 1000*(v(out)-v(in))
print vos_n110_v020
alter vin dc = 0.9
op
let vos_n110_v090 = 1000*(v(out)-v(in))
print vos_n110_v090
alter vin dc = 1.6
op
let vos_n110_v160 = 1000*(v(out)-v(in))
print vos_n110_v160
.endc
.end
