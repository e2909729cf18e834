* Rest points of a buffer at four input levels in one ngspice process, for the hand equations
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/equations/operating_points.sp PROCESS TEMP
*   NETLIST=PATH CELL=NAME FIRST=V SECOND=V THIRD=V FOURTH=V
* The figures are those of tests/cases/topology/operating_point.sp at SCALE=1, and those of the
* Kth level end in _K. Each current is that of a device's first finger.
* expect: v_ta_1 v_a_1 v_ga_1 v_y_1 v_z_1 v_tb_1 v_e_1 v_f_1 v_g_1 v_gp_1 v_b_1 v_vbn_1 v_vr_1 v_out_1 iq_ua_1 id_m5a_1 id_m5b_1 id_mn_1 id_mcn_1 id_msa_1 id_msr_1 id_mrp1_1 id_mrp2_1 id_m10a_1 id_mfa_1 id_mfx_1 id_mfc_1 id_m4a_1 id_m4b_1 id_m7ar_1 id_m7af_1 id_m7br_1 id_m7bf_1 v_ta_2 v_a_2 v_ga_2 v_y_2 v_z_2 v_tb_2 v_e_2 v_f_2 v_g_2 v_gp_2 v_b_2 v_vbn_2 v_vr_2 v_out_2 iq_ua_2 id_m5a_2 id_m5b_2 id_mn_2 id_mcn_2 id_msa_2 id_msr_2 id_mrp1_2 id_mrp2_2 id_m10a_2 id_mfa_2 id_mfx_2 id_mfc_2 id_m4a_2 id_m4b_2 id_m7ar_2 id_m7af_2 id_m7br_2 id_m7bf_2 v_ta_3 v_a_3 v_ga_3 v_y_3 v_z_3 v_tb_3 v_e_3 v_f_3 v_g_3 v_gp_3 v_b_3 v_vbn_3 v_vr_3 v_out_3 iq_ua_3 id_m5a_3 id_m5b_3 id_mn_3 id_mcn_3 id_msa_3 id_msr_3 id_mrp1_3 id_mrp2_3 id_m10a_3 id_mfa_3 id_mfx_3 id_mfc_3 id_m4a_3 id_m4b_3 id_m7ar_3 id_m7af_3 id_m7br_3 id_m7bf_3 v_ta_4 v_a_4 v_ga_4 v_y_4 v_z_4 v_tb_4 v_e_4 v_f_4 v_g_4 v_gp_4 v_b_4 v_vbn_4 v_vr_4 v_out_4 iq_ua_4 id_m5a_4 id_m5b_4 id_mn_4 id_mcn_4 id_msa_4 id_msr_4 id_mrp1_4 id_mrp2_4 id_m10a_4 id_mfa_4 id_mfx_4 id_mfc_4 id_m4a_4 id_m4b_4 id_m7ar_4 id_m7af_4 id_m7br_4 id_m7bf_4
.lib @KIT@ @CORNER@
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 0
.control
set num_threads=1
let level = 1
foreach input @FIRST@ @SECOND@ @THIRD@ @FOURTH@
  alter vin dc=$input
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
  echo v_ta_$&level = $&v_ta
  echo v_a_$&level = $&v_a
  echo v_ga_$&level = $&v_ga
  echo v_y_$&level = $&v_y
  echo v_z_$&level = $&v_z
  echo v_tb_$&level = $&v_tb
  echo v_e_$&level = $&v_e
  echo v_f_$&level = $&v_f
  echo v_g_$&level = $&v_g
  echo v_gp_$&level = $&v_gp
  echo v_b_$&level = $&v_b
  echo v_vbn_$&level = $&v_vbn
  echo v_vr_$&level = $&v_vr
  echo v_out_$&level = $&v_out
  echo iq_ua_$&level = $&iq_ua
  echo id_m5a_$&level = $&id_m5a
  echo id_m5b_$&level = $&id_m5b
  echo id_mn_$&level = $&id_mn
  echo id_mcn_$&level = $&id_mcn
  echo id_msa_$&level = $&id_msa
  echo id_msr_$&level = $&id_msr
  echo id_mrp1_$&level = $&id_mrp1
  echo id_mrp2_$&level = $&id_mrp2
  echo id_m10a_$&level = $&id_m10a
  echo id_mfa_$&level = $&id_mfa
  echo id_mfx_$&level = $&id_mfx
  echo id_mfc_$&level = $&id_mfc
  echo id_m4a_$&level = $&id_m4a
  echo id_m4b_$&level = $&id_m4b
  echo id_m7ar_$&level = $&id_m7ar
  echo id_m7af_$&level = $&id_m7af
  echo id_m7br_$&level = $&id_m7br
  echo id_m7bf_$&level = $&id_m7bf
  let level = level + 1
end
.endc
.end
