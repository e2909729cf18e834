* Quiescent current and offset of the buffer in 40 mismatch samples with fixed seeds, in one run
VDD vdd 0 {vdd}
VIN in 0 0.7
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.option klu
.control
set num_threads=1
set numdgt=10
let seed = 1
while seed <= 40
* NEW DRAW
* reset parses the deck again, and with it every AGAUSS of the kit's mismatch section, from this seed.
  setseed $&seed
  reset
  echo sample $&seed
* QUIESCENT CURRENT AND OFFSET
* In signoff's HSPICE mode every point of a sweep falls back to gmin stepping and takes over half a
* second. Where the quiescent bench sweeps from 0.15 to 1.65 V in 50 mV steps, this sweep has only
* the three offset levels, so that a corner takes about two minutes.
  dc vin 0.2 1.6 0.7
  let iq_sweep_ua = vecmax(-1e6*i(vdd))
  let offset_mv = 1000*(v(out)-v(in))
  let vos_0v2_mv = offset_mv[0]
  let vos_0v9_mv = offset_mv[1]
  let vos_1v6_mv = offset_mv[2]
  print iq_sweep_ua
  print vos_0v2_mv
  print vos_0v9_mv
  print vos_1v6_mv
* CURRENT AT THE TOP OF THE RANGE
* When cold the current is largest at 1.65 V, 0.5 % above 1.6 V at tt_m40.
  alter vin dc=1.65
  op
  let iq_1v65_ua = -1e6*i(vdd)
  print iq_1v65_ua
  let seed = seed + 1
end
.endc
.end
