# buffer_50p at every corner

Written by `tahsize cases buffer_50p -j 3` from the case decks in tests/cases/topology. Do not edit.

A figure's name is DECK@START:FIGURE, where START is the initial voltage of OUT. Each row gives the worst value over the corners that its bound covers.

## buffer_50p

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.4528 | sf_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.794 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -2.064 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.5194 | ss_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.881 | sf_27 | met |
| full_step@0:err_start_mv | max | 5 | 1.734 | fs_85 | met |
| full_step@0:fall_ns | max |  | 258.4 | sf_85 |  |
| full_step@0:iq_high_ua | max | 10 | 6.347 | fs_m40 | met |
| full_step@0:iq_low_ua | max | 10 | 5.808 | fs_m40 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.023 | fs_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.0648 | ff_m40 | met |
| full_step@0:rise_ns | max |  | 461.9 | ss_m40 |  |
| full_step@0:slew_fall | min | 2 | 4.334 | sf_85 | met |
| full_step@0:slew_rise | min | 2 | 2.425 | ss_m40 | met |
| full_step@1.8:err_high_mv | min | -5 | 0.4528 | sf_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.794 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -2.064 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.5194 | ss_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.46 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | 1.396 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 258.4 | sf_85 |  |
| full_step@1.8:iq_high_ua | max | 10 | 6.319 | fs_m40 | met |
| full_step@1.8:iq_low_ua | max | 10 | 5.808 | fs_m40 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.023 | fs_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.0648 | ff_m40 | met |
| full_step@1.8:rise_ns | max |  | 461.9 | ss_m40 |  |
| full_step@1.8:slew_fall | min | 2 | 4.334 | sf_85 | met |
| full_step@1.8:slew_rise | min | 2 | 2.425 | ss_m40 | met |
| mid_step@0:err_end_mv | min | -5 | 0.2249 | sf_27 | met |
| mid_step@0:err_end_mv | max | 5 | 0.329 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.881 | sf_27 | met |
| mid_step@0:err_start_mv | max | 5 | 1.734 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 6.296 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.2249 | sf_27 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.329 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.46 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | 1.396 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 6.296 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| powerup@0:err_end_mv | min | -5 | 0.2249 | sf_27 | met |
| powerup@0:err_end_mv | max | 5 | 0.329 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 6.296 | fs_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| rest@0:load_room_min_mv | min |  | 73.51 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.09 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 153.3 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 2.727 | ff_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.4087 | fs_85 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7518 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.5369 | sf_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 2.005 | fs_85 | met |
| small_fall@0:fall_ns | max |  | 204.2 | sf_85 |  |
| small_fall@0:iq_end_ua | max | 10 | 6.26 | fs_85 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.139 | tt_m40 | met |
| small_fall@0:slew_fall | min | 2 | 2.351 | sf_85 | met |
| small_fall@1.8:err_end_mv | min | -5 | 0.4087 | fs_85 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7518 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.5344 | sf_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 1.994 | fs_85 | met |
| small_fall@1.8:fall_ns | max |  | 204.2 | sf_85 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 6.26 | fs_85 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.132 | ss_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 2.351 | sf_85 | met |
| small_rise@0:err_end_mv | min | -5 | -0.7115 | fs_m40 | met |
| small_rise@0:err_end_mv | max | 5 | 0.1057 | ff_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.881 | sf_27 | met |
| small_rise@0:err_start_mv | max | 5 | 1.724 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 5.881 | ff_85 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.0558 | fs_m40 | met |
| small_rise@0:rise_ns | max |  | 326.3 | fs_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.4904 | fs_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.7132 | fs_m40 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.1057 | ff_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.46 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | 1.396 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 5.881 | ff_85 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0744 | ss_m40 | met |
| small_rise@1.8:rise_ns | max |  | 320.4 | fs_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.4993 | fs_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 0.7247 | sf_85 |  |
| small_signal@0:overshoot_065_pct | max |  | 18.17 | sf_m40 |  |
| small_signal@0:overshoot_160_pct | max |  | 7.901 | sf_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.4948 | sf_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 1.91 | fs_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.464 | sf_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.785 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.5333 | sf_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 2.027 | fs_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.4788 | sf_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.843 | fs_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.4406 | sf_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.726 | fs_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.415 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.6566 | ss_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.4 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.6559 | ss_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.474 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.7756 | ss_m40 | met |
| sweep@0:err_low_s100 | min | -5 | -2.408 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.6563 | ss_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.345 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.5749 | ss_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.415 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.4 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.474 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.408 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.345 | sf_85 | met |
| sweep@0:iq_max_n090 | max | 10 | 6.161 | fs_m40 | met |
| sweep@0:iq_max_n110 | max | 10 | 6.527 | fs_m40 | met |
| sweep@0:iq_max_s078 | max | 10 | 5.151 | fs_m40 | met |
| sweep@0:iq_max_s100 | max | 10 | 6.344 | fs_m40 | met |
| sweep@0:iq_max_s119 | max | 10 | 7.341 | fs_m40 | met |
