* Follower error at IN = 0.2, 0.9 and 1.6 V in mismatch samples with seeds 1 to 24, in one ngspice process
* Run from the project root with PDK_ROOT set: tests/cases/run tests/cases/equations/offset_samples.sp PROCESS TEMP NETLIST=PATH CELL=NAME
* The kit's mismatch section of the corner is read, so PROCESS tt reads tt_mm. Each setseed and reset
* draws the mismatch anew, as a run of tests/cases/topology/mismatch.sp with that seed draws it.
* The figures of seed N end in _N.
* expect: err_020_mv_1 err_090_mv_1 err_160_mv_1 err_020_mv_2 err_090_mv_2 err_160_mv_2 err_020_mv_3 err_090_mv_3 err_160_mv_3 err_020_mv_4 err_090_mv_4 err_160_mv_4 err_020_mv_5 err_090_mv_5 err_160_mv_5 err_020_mv_6 err_090_mv_6 err_160_mv_6 err_020_mv_7 err_090_mv_7 err_160_mv_7 err_020_mv_8 err_090_mv_8 err_160_mv_8 err_020_mv_9 err_090_mv_9 err_160_mv_9 err_020_mv_10 err_090_mv_10 err_160_mv_10 err_020_mv_11 err_090_mv_11 err_160_mv_11 err_020_mv_12 err_090_mv_12 err_160_mv_12 err_020_mv_13 err_090_mv_13 err_160_mv_13 err_020_mv_14 err_090_mv_14 err_160_mv_14 err_020_mv_15 err_090_mv_15 err_160_mv_15 err_020_mv_16 err_090_mv_16 err_160_mv_16 err_020_mv_17 err_090_mv_17 err_160_mv_17 err_020_mv_18 err_090_mv_18 err_160_mv_18 err_020_mv_19 err_090_mv_19 err_160_mv_19 err_020_mv_20 err_090_mv_20 err_160_mv_20 err_020_mv_21 err_090_mv_21 err_160_mv_21 err_020_mv_22 err_090_mv_22 err_160_mv_22 err_020_mv_23 err_090_mv_23 err_160_mv_23 err_020_mv_24 err_090_mv_24 err_160_mv_24
.lib @KIT@ @CORNER@_mm
.include @ROOT@/tests/cases/topology/bench.sp
.temp @TEMP@
VDD vdd 0 1.8
VIN in 0 0.7
.control
set num_threads=1
let seed = 1
while seed <= 24
  setseed $&seed
  reset
  dc vin 0.2 1.6 0.7
  let error_mv = 1000*(v(out)-v(in))
  let low = error_mv[0]
  let middle = error_mv[1]
  let high = error_mv[2]
  echo err_020_mv_$&seed = $&low
  echo err_090_mv_$&seed = $&middle
  echo err_160_mv_$&seed = $&high
  let seed = seed + 1
end
.endc
.end
