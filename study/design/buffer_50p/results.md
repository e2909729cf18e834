# buffer_50p at every corner

Written by `tahsize cases buffer_50p` from the case decks in tests/cases/topology. Do not edit.

A figure's name is DECK@START:FIGURE, where START is the initial voltage of OUT. Each row gives the worst value over the corners that its bound covers.

## buffer_50p

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.4537 | sf_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.796 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -2.064 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.5245 | ss_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.882 | sf_27 | met |
| full_step@0:err_start_mv | max | 5 | 1.888 | fs_85 | met |
| full_step@0:fall_ns | max |  | 250.7 | ss_85 |  |
| full_step@0:iq_high_ua | max | 10 | 6.619 | fs_m40 | met |
| full_step@0:iq_low_ua | max | 10 | 5.529 | fs_m40 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.022 | fs_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.0641 | tt_m40 | met |
| full_step@0:rise_ns | max |  | 461.2 | ss_m40 |  |
| full_step@0:slew_fall | min | 2 | 4.467 | ss_85 | met |
| full_step@0:slew_rise | min | 2 | 2.428 | ss_m40 | met |
| full_step@1.8:err_high_mv | min | -5 | 0.4537 | sf_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.796 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -2.064 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.5244 | ss_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.436 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | 1.366 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 250.8 | ss_85 |  |
| full_step@1.8:iq_high_ua | max | 10 | 6.676 | tt_m40 | met |
| full_step@1.8:iq_low_ua | max | 10 | 5.559 | ff_m40 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.022 | fs_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.0641 | tt_m40 | met |
| full_step@1.8:rise_ns | max |  | 461.3 | ss_m40 |  |
| full_step@1.8:slew_fall | min | 2 | 4.467 | ss_85 | met |
| full_step@1.8:slew_rise | min | 2 | 2.428 | ss_m40 | met |
| mid_step@0:err_end_mv | min | -5 | 0.2241 | ss_85 | met |
| mid_step@0:err_end_mv | max | 5 | 0.328 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.882 | sf_27 | met |
| mid_step@0:err_start_mv | max | 5 | 1.888 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 6.296 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.2241 | ss_85 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.328 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.436 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | 1.366 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 6.296 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| powerup@0:err_end_mv | min | -5 | 0.2241 | ss_85 | met |
| powerup@0:err_end_mv | max | 5 | 0.328 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 6.296 | fs_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| rest@0:load_room_min_mv | min |  | 73.5 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.09 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 153.3 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 2.725 | ff_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.4077 | fs_85 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7518 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.536 | sf_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 2 | fs_85 | met |
| small_fall@0:fall_ns | max |  | 208.2 | sf_85 |  |
| small_fall@0:iq_end_ua | max | 10 | 6.26 | fs_85 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.135 | ss_m40 | met |
| small_fall@0:slew_fall | min | 2 | 2.305 | sf_85 | met |
| small_fall@1.8:err_end_mv | min | -5 | 0.4077 | fs_85 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7518 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.5333 | sf_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 1.989 | fs_85 | met |
| small_fall@1.8:fall_ns | max |  | 208.2 | sf_85 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 6.26 | fs_85 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.133 | ss_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 2.305 | sf_85 | met |
| small_rise@0:err_end_mv | min | -5 | -0.7076 | fs_m40 | met |
| small_rise@0:err_end_mv | max | 5 | 0.1046 | ff_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.882 | sf_27 | met |
| small_rise@0:err_start_mv | max | 5 | 1.876 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 5.881 | ff_85 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.0555 | fs_m40 | met |
| small_rise@0:rise_ns | max |  | 280.3 | fs_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.5709 | fs_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.7086 | fs_m40 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.1046 | ff_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.437 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | 1.364 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 5.881 | ff_85 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0591 | fs_m40 | met |
| small_rise@1.8:rise_ns | max |  | 274.5 | fs_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.5829 | fs_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 0.6793 | sf_85 |  |
| small_signal@0:overshoot_065_pct | max |  | 17.83 | sf_m40 |  |
| small_signal@0:overshoot_160_pct | max |  | 7.682 | sf_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.4948 | sf_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 1.908 | fs_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.464 | sf_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.784 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.5333 | sf_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 2.026 | fs_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.4788 | sf_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.841 | fs_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.4406 | sf_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.724 | fs_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.417 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.6566 | ss_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.403 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.6559 | ss_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.478 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.7756 | ss_m40 | met |
| sweep@0:err_low_s100 | min | -5 | -2.41 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.6562 | ss_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.348 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.5749 | ss_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.417 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.403 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.478 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.41 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.348 | sf_85 | met |
| sweep@0:iq_max_n090 | max | 10 | 6.161 | fs_m40 | met |
| sweep@0:iq_max_n110 | max | 10 | 6.527 | fs_m40 | met |
| sweep@0:iq_max_s078 | max | 10 | 5.151 | fs_m40 | met |
| sweep@0:iq_max_s100 | max | 10 | 6.344 | fs_m40 | met |
| sweep@0:iq_max_s119 | max | 10 | 7.341 | fs_m40 | met |
