* At rest over the follower sweep: MCN's drain-source voltage and the rising path's net current into B
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/rest.sp PROCESS TEMP NETLIST=PATH CELL=NAME
*   MCNFINGERS=N SOURCEFINGERS=N SINKFINGERS=N
* MRP1 sources the rising path's current into B and MRP2 sinks it, in every candidate.
* The fingers of a device share its nets and size, so the first carries its share and the
* counts MCNFINGERS, SOURCEFINGERS and SINKFINGERS of MCN, MRP1 and MRP2 scale it up.
* The least drop from VDD to A and C from IN = 0.8 V up, where the NMOS pair conducts, is the room of M3a and M4a.
* expect: mcn_vds_min_mv rising_rest_pct mcn_rest_min_na load_room_min_mv
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 0.7
.save v(in) v(out) v(x1.gp) v(x1.b) v(x1.a) v(x1.c) @m.x1.xmcn_1.msky130_fd_pr__nfet_01v8[id] @m.x1.xmrp1_1.msky130_fd_pr__pfet_01v8[id] @m.x1.xmrp2_1.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
dc vin 0.15 1.65 0.01
let mcn_vds_mv = 1000*(v(x1.gp)-v(x1.b))
let mcn_na = 1e9*@MCNFINGERS@*abs(@m.x1.xmcn_1.msky130_fd_pr__nfet_01v8[id])
let source_na = 1e9*@SOURCEFINGERS@*abs(@m.x1.xmrp1_1.msky130_fd_pr__pfet_01v8[id])
let net_na = source_na-1e9*@SINKFINGERS@*abs(@m.x1.xmrp2_1.msky130_fd_pr__nfet_01v8[id])
let share_pct = 100*abs(net_na)/mcn_na
meas dc mcn_vds_min_mv min mcn_vds_mv
meas dc rising_rest_pct max share_pct
meas dc mcn_rest_min_na min mcn_na
let room_a_mv = 1000*(1.8-v(x1.a))
let room_c_mv = 1000*(1.8-v(x1.c))
meas dc room_a min room_a_mv from=0.8 to=1.65
meas dc room_c min room_c_mv from=0.8 to=1.65
let load_room_min_mv = min(room_a, room_c)
print load_room_min_mv
.endc
.end
