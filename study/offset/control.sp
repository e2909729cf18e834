* Offset at IN = 0.2 V against the current that MSA and MSB leave in B, in mismatch samples of seeds 1 to @LAST_SEED@ at tt_27
* Run from the project root with PDK_ROOT set: .venv/bin/python -m tahsize.regression, which fills in the kit, the project root and the last seed, 120 or the count of --seeds, and runs it in build/offset/control_tt_27 or control_COUNT_tt_27.
* HSPICE mode comes from the run folder's .spiceinit, so each seed draws the kit's mismatch as signoff's sample of that seed does.
.lib @KIT@ tt_mm
.temp 27
.include @ROOT@/designs/buffer_50p/buffer_50p.spice
VDD vdd 0 1.8
VIN in 0 0.2
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 50p
.control
set num_threads=1
let seed = 1
while seed <= @LAST_SEED@
* NEW DRAW
* reset parses the deck again, and with it every AGAUSS of the kit's mismatch section.
  setseed $&seed
  reset
  op
* MSA and MSB are one finger each. The kit's pfet gives its drain current as positive.
  let offset_mv = 1000*(v(out)-v(in))
  let msa_na = 1e9*@m.x1.xmsa_1.msky130_fd_pr__pfet_01v8[id]
  let msb_na = 1e9*@m.x1.xmsb_1.msky130_fd_pr__nfet_01v8[id]
  let into_b_na = msa_na-msb_na
  echo control_sample seed=$&seed offset_mv=$&offset_mv msa_na=$&msa_na msb_na=$&msb_na into_b_na=$&into_b_na
  let seed = seed + 1
end
.endc
.end
