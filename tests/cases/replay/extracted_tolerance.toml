# Tolerance of each template figure with the wiring allowance against the extracted figure of the whole run.
# Measured once on the figures of `tahsize evaluate buffer_50p -j 8` with the templates of 65b1d23, at the replay's
# corners tt_27, fs_m40, fs_27, against tests/fixtures/benches/values.csv, the whole run of .ci/run at b473316.
# Each tolerance is the largest relative deviation over the three corners, given beside it, rounded up
# to the next multiple of 5 %.

[measured]
"step@start=rest:slew_rise" = 0.0146
"step@start=rest:slew_fall" = 0.0152
"step@start=rest:boost_rise" = 0.3014
"step@start=rest:boost_fall" = 0.0478
"step@start=rest:final_error_mv" = 0.0703
"smallstep@start=rest:slew_rise" = 0.0764
"smallstep@start=rest:slew_fall" = 0.0540
"loopgain@vin=0.2:pm_deg" = 0.0138
"loopgain@vin=0.65:pm_deg" = 0.0289
"loopgain@vin=0.7:pm_deg" = 0.0289
"loopgain@vin=1:pm_deg" = 0.0261
"loopgain@vin=1.6:pm_deg" = 0.0222
"quiescent:iq_ua" = 0.0016
"follower:error_mv" = 0.0270

[tolerance]
"step@start=rest:slew_rise" = 0.05
"step@start=rest:slew_fall" = 0.05
"step@start=rest:boost_rise" = 0.35
"step@start=rest:boost_fall" = 0.05
"step@start=rest:final_error_mv" = 0.10
"smallstep@start=rest:slew_rise" = 0.10
"smallstep@start=rest:slew_fall" = 0.10
"loopgain@vin=0.2:pm_deg" = 0.05
"loopgain@vin=0.65:pm_deg" = 0.05
"loopgain@vin=0.7:pm_deg" = 0.05
"loopgain@vin=1:pm_deg" = 0.05
"loopgain@vin=1.6:pm_deg" = 0.05
"quiescent:iq_ua" = 0.05
"follower:error_mv" = 0.05
