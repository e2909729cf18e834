* Rest point of a buffer at one input level, for the hand equations
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/topology/operating_point.sp PROCESS TEMP
*   NETLIST=PATH CELL=NAME VIN=V SCALE=S
* Each current is that of a device's first finger. The fingers of a device share its nets and
* size, so the equations' test multiplies by the count of instances in the netlist.
* expect: v_ta v_a v_ga v_y v_z v_tb v_e v_f v_g v_gp v_b v_vbn v_vr v_out iq_ua id_m5a id_m5b id_mn id_mcn id_msa id_msr id_mrp1 id_mrp2 id_m10a id_mfa id_mfx id_mfc id_m4a id_m4b id_m7ar id_m7af id_m7br id_m7bf
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 @VIN@
.control
set num_threads=1
alterparam scale_n = @SCALE@
alterparam scale_p = @SCALE@
reset
op
let v_ta = v(x1.ta)
let v_a = v(x1.a)
let v_ga = v(x1.ga)
let v_y = v(x1.y)
let v_z = v(x1.z)
let v_tb = v(x1.tb)
let v_e = v(x1.e)
let v_f = v(x1.f)
let v_g = v(x1.g)
let v_gp = v(x1.gp)
let v_b = v(x1.b)
let v_vbn = v(x1.vbn)
let v_vr = v(x1.vr)
let v_out = v(out)
let iq_ua = -1e6*i(vdd)
let id_m5a = abs(@m.x1.xm5a_1.msky130_fd_pr__nfet_01v8[id])
let id_m5b = abs(@m.x1.xm5b_1.msky130_fd_pr__pfet_01v8[id])
let id_mn = abs(@m.x1.xmn_1.msky130_fd_pr__nfet_01v8[id])
let id_mcn = abs(@m.x1.xmcn_1.msky130_fd_pr__nfet_01v8[id])
let id_msa = abs(@m.x1.xmsa_1.msky130_fd_pr__pfet_01v8[id])
let id_msr = abs(@m.x1.xmsr_1.msky130_fd_pr__pfet_01v8[id])
let id_mrp1 = abs(@m.x1.xmrp1_1.msky130_fd_pr__pfet_01v8[id])
let id_mrp2 = abs(@m.x1.xmrp2_1.msky130_fd_pr__nfet_01v8[id])
let id_m10a = abs(@m.x1.xm10a_1.msky130_fd_pr__nfet_01v8[id])
let id_mfa = abs(@m.x1.xmfa_1.msky130_fd_pr__pfet_01v8[id])
let id_mfx = abs(@m.x1.xmfx_1.msky130_fd_pr__nfet_01v8[id])
let id_mfc = abs(@m.x1.xmfc_1.msky130_fd_pr__pfet_01v8[id])
let id_m4a = abs(@m.x1.xm4a_1.msky130_fd_pr__pfet_01v8[id])
let id_m4b = abs(@m.x1.xm4b_1.msky130_fd_pr__nfet_01v8[id])
let id_m7ar = abs(@m.x1.xm7ar_1.msky130_fd_pr__nfet_01v8[id])
let id_m7af = abs(@m.x1.xm7af_1.msky130_fd_pr__nfet_01v8[id])
let id_m7br = abs(@m.x1.xm7br_1.msky130_fd_pr__pfet_01v8[id])
let id_m7bf = abs(@m.x1.xm7bf_1.msky130_fd_pr__pfet_01v8[id])
print v_ta v_a v_ga v_y v_z v_tb v_e v_f v_g v_gp v_b v_vbn v_vr v_out iq_ua
print id_m5a id_m5b id_mn id_mcn id_msa id_msr id_mrp1 id_mrp2 id_m10a id_mfa id_mfx id_mfc
print id_m4a id_m4b id_m7ar id_m7af id_m7br id_m7bf
.endc
.end
