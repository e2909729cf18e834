* Quiescent current and offset of the buffer in 40 mismatch samples with fixed seeds, in one run
VDD vdd 0 {vdd}
VIN in 0 PWL(0 0.2 50u 0.9 200u 0.9 250u 1.6 400u 1.6 410u 1.65 560u 1.65)
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 {cload}
.option klu noinit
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
* LEVELS OF THE INPUT
* In signoff's HSPICE mode ngspice solves each operating point, and each point of a dc sweep, from a
* cold start, and this loop then falls back to gmin stepping at every level. benches/mismatch.py
* gives the nominal operating point at 0.2 V as nodesets, so the operating point at 0.2 V converges
* directly, and the transient carries it to 0.9, 1.6 and 1.65 V. Each level is read at the end of a
* hold of 150 us ("Benches of the specification", section "The mismatch bench", compares them with operating points).
  tran 5u 560u
  let supply_ua = -1e6*i(vdd)
  let offset_mv = 1000*(v(out)-v(in))
  meas tran supply_0v2 find supply_ua at=0
  meas tran supply_0v9 find supply_ua at=200u
  meas tran supply_1v6 find supply_ua at=400u
  meas tran supply_1v65 find supply_ua at=559u
  meas tran offset_0v2 find offset_mv at=0
  meas tran offset_0v9 find offset_mv at=200u
  meas tran offset_1v6 find offset_mv at=400u
  let iq_sweep_ua = max(max(supply_0v2, supply_0v9), supply_1v6)
  let vos_0v2_mv = offset_0v2
  let vos_0v9_mv = offset_0v9
  let vos_1v6_mv = offset_1v6
  print iq_sweep_ua
  print vos_0v2_mv
  print vos_0v9_mv
  print vos_1v6_mv
* CURRENT AT THE TOP OF THE RANGE
* When cold the current is largest at 1.65 V, 0.5 % above 1.6 V at tt_m40.
  let iq_1v65_ua = supply_1v65
  print iq_1v65_ua
  let seed = seed + 1
end
.endc
.end
