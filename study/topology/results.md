# Topology study results

Written by `tahsize study fold_pair fold_copy_pair fold_gate shift_gate -j 3` from the case decks in tests/cases/topology. Do not edit.

A figure's name is DECK@START:FIGURE, where START is the initial voltage of OUT. Each row gives the worst value over the corners that its bound covers.

## fold_pair

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.3856 | ss_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.892 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.5163 | ss_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.881 | sf_85 | met |
| full_step@0:err_start_mv | max | 5 | 0.9081 | fs_85 | met |
| full_step@0:fall_ns | max |  | 298.6 | ss_85 |  |
| full_step@0:iq_high_ua | max | 10 | 7.988 | fs_27 | met |
| full_step@0:iq_low_ua | max | 10 | 7.161 | fs_27 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.026 | fs_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.066 | ss_m40 | met |
| full_step@0:rise_ns | max |  | 415.9 | sf_m40 |  |
| full_step@0:slew_fall | min | 2 | 3.751 | ss_85 | met |
| full_step@0:slew_rise | min | 2 | 2.693 | sf_m40 | met |
| full_step@1.8:err_high_mv | min | -5 | 0.3855 | ss_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.892 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.5163 | ss_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.278 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | 1.134 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 298.6 | ss_85 |  |
| full_step@1.8:iq_high_ua | max | 10 | 7.983 | fs_27 | met |
| full_step@1.8:iq_low_ua | max | 10 | 7.161 | fs_27 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.026 | fs_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.066 | ss_m40 | met |
| full_step@1.8:rise_ns | max |  | 415.9 | sf_m40 |  |
| full_step@1.8:slew_fall | min | 2 | 3.751 | ss_85 | met |
| full_step@1.8:slew_rise | min | 2 | 2.693 | sf_m40 | met |
| mid_step@0:err_end_mv | min | -5 | 0.1626 | ss_85 | met |
| mid_step@0:err_end_mv | max | 5 | 0.3108 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.881 | sf_85 | met |
| mid_step@0:err_start_mv | max | 5 | 0.9081 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 7.72 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.1626 | ss_85 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.3108 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.278 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | 1.134 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 7.72 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| powerup@0:err_end_mv | min | -5 | -66.46 | ss_m40 | MISSED |
| powerup@0:err_end_mv | max | 5 | 0.3108 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 8.019 | ss_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 176.3 | ss_m40 | MISSED |
| rest@0:load_room_min_mv | min |  | 56.78 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.14 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 144.7 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 2.542 | ff_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.4044 | ss_85 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.474 | sf_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 2.129 | fs_85 | met |
| small_fall@0:fall_ns | max |  | 192.1 | ff_85 |  |
| small_fall@0:iq_end_ua | max | 10 | 7.735 | fs_85 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.124 | ff_m40 | met |
| small_fall@0:slew_fall | min | 2 | 2.499 | ff_85 | met |
| small_fall@1.8:err_end_mv | min | -5 | 0.4044 | ss_85 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.4559 | ss_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 2.095 | fs_85 | met |
| small_fall@1.8:fall_ns | max |  | 192.1 | ff_85 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 7.735 | fs_85 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.132 | ff_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 2.499 | ff_85 | met |
| small_rise@0:err_end_mv | min | -5 | -0.7217 | fs_m40 | met |
| small_rise@0:err_end_mv | max | 5 | 0.0918 | fs_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.881 | sf_85 | met |
| small_rise@0:err_start_mv | max | 5 | 0.902 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 7.341 | fs_85 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.0581 | ss_m40 | met |
| small_rise@0:rise_ns | max |  | 483 | fs_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.3313 | fs_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.7222 | fs_m40 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.0918 | fs_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.278 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | 1.133 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 7.341 | fs_85 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0551 | ss_m40 | met |
| small_rise@1.8:rise_ns | max |  | 477.7 | fs_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.3349 | fs_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 0.978 | sf_85 |  |
| small_signal@0:overshoot_065_pct | max |  | 18.09 | sf_m40 |  |
| small_signal@0:overshoot_160_pct | max |  | 7.962 | sf_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.4294 | ss_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 2.03 | fs_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.4003 | ss_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.87 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.4687 | sf_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 2.177 | fs_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.4143 | ss_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.944 | fs_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.3761 | ss_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.795 | fs_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.28 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.6443 | ss_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.255 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.6433 | ss_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.338 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.7226 | fs_85 | met |
| sweep@0:err_low_s100 | min | -5 | -2.268 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.6438 | ss_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.205 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.5635 | ss_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.28 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.255 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.338 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.268 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.205 | sf_85 | met |
| sweep@0:iq_max_n090 | max | 10 | 7.542 | fs_m40 | met |
| sweep@0:iq_max_n110 | max | 10 | 8.194 | fs_m40 | met |
| sweep@0:iq_max_s078 | max | 10 | 6.342 | fs_m40 | met |
| sweep@0:iq_max_s100 | max | 10 | 7.869 | fs_m40 | met |
| sweep@0:iq_max_s119 | max | 10 | 9.152 | fs_m40 | met |

## fold_copy_pair

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.3855 | ss_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.892 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.5716 | ss_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.868 | sf_85 | met |
| full_step@0:err_start_mv | max | 5 | 0.7838 | fs_85 | met |
| full_step@0:fall_ns | max |  | 299 | sf_m40 |  |
| full_step@0:iq_high_ua | max | 10 | 8.24 | fs_m40 | met |
| full_step@0:iq_low_ua | max | 10 | 7.011 | fs_85 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.026 | fs_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.0457 | ss_m40 | met |
| full_step@0:rise_ns | max |  | 415.6 | sf_m40 |  |
| full_step@0:slew_fall | min | 2 | 3.746 | sf_m40 | met |
| full_step@0:slew_rise | min | 2 | 2.695 | sf_m40 | met |
| full_step@1.8:err_high_mv | min | -5 | 0.3855 | ss_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.892 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.5716 | ss_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.066 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | 1.151 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 299 | sf_m40 |  |
| full_step@1.8:iq_high_ua | max | 10 | 7.992 | fs_m40 | met |
| full_step@1.8:iq_low_ua | max | 10 | 7.011 | fs_85 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.026 | fs_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.0457 | ss_m40 | met |
| full_step@1.8:rise_ns | max |  | 415.6 | sf_m40 |  |
| full_step@1.8:slew_fall | min | 2 | 3.746 | sf_m40 | met |
| full_step@1.8:slew_rise | min | 2 | 2.695 | sf_m40 | met |
| mid_step@0:err_end_mv | min | -5 | 0.1626 | ss_85 | met |
| mid_step@0:err_end_mv | max | 5 | 0.3108 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.868 | sf_85 | met |
| mid_step@0:err_start_mv | max | 5 | 0.7838 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 7.782 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.1626 | ss_85 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.3108 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.066 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | 1.151 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 7.782 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| powerup@0:err_end_mv | min | -5 | 0.1626 | ss_85 | met |
| powerup@0:err_end_mv | max | 5 | 0.3108 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 7.782 | fs_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| rest@0:load_room_min_mv | min |  | 56.78 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.14 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 144.7 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 2.542 | ff_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.4044 | ss_85 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.4741 | sf_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 2.13 | fs_85 | met |
| small_fall@0:fall_ns | max |  | 191.6 | ff_85 |  |
| small_fall@0:iq_end_ua | max | 10 | 7.802 | fs_85 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.124 | ff_m40 | met |
| small_fall@0:slew_fall | min | 2 | 2.505 | ff_85 | met |
| small_fall@1.8:err_end_mv | min | -5 | 0.4044 | ss_85 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.4605 | ss_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 2.098 | fs_85 | met |
| small_fall@1.8:fall_ns | max |  | 191.6 | ff_85 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 7.802 | fs_85 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.132 | ff_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 2.505 | ff_85 | met |
| small_rise@0:err_end_mv | min | -5 | -0.7005 | fs_m40 | met |
| small_rise@0:err_end_mv | max | 5 | 0.0918 | fs_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.868 | sf_85 | met |
| small_rise@0:err_start_mv | max | 5 | 0.7785 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 7.391 | fs_85 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.0303 | ss_m40 | met |
| small_rise@0:rise_ns | max |  | 481.3 | fs_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.3324 | fs_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.7007 | fs_m40 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.0918 | fs_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.066 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | 1.149 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 7.391 | fs_85 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0317 | ss_m40 | met |
| small_rise@1.8:rise_ns | max |  | 479.7 | fs_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.3335 | fs_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 1.237 | sf_85 |  |
| small_signal@0:overshoot_065_pct | max |  | 16.67 | sf_27 |  |
| small_signal@0:overshoot_160_pct | max |  | 6.655 | sf_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.4294 | ss_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 2.03 | fs_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.4003 | ss_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.87 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.4687 | sf_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 2.177 | fs_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.4143 | ss_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.944 | fs_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.3761 | ss_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.795 | fs_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.28 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.6443 | ss_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.255 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.6433 | ss_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.338 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.7226 | fs_85 | met |
| sweep@0:err_low_s100 | min | -5 | -2.268 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.6438 | ss_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.205 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.5635 | ss_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.28 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.255 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.338 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.268 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.205 | sf_85 | met |
| sweep@0:iq_max_n090 | max | 10 | 7.602 | fs_m40 | met |
| sweep@0:iq_max_n110 | max | 10 | 8.266 | fs_m40 | met |
| sweep@0:iq_max_s078 | max | 10 | 6.394 | fs_m40 | met |
| sweep@0:iq_max_s100 | max | 10 | 7.934 | fs_m40 | met |
| sweep@0:iq_max_s119 | max | 10 | 9.229 | fs_m40 | met |

## fold_gate

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.2105 | fs_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.496 | ff_85 | met |
| full_step@0:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.4323 | fs_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.797 | ff_27 | met |
| full_step@0:err_start_mv | max | 5 | -0.0924 | fs_85 | met |
| full_step@0:fall_ns | max |  | 1.251e+04 | ss_85 |  |
| full_step@0:iq_high_ua | max | 10 | 10.41 | fs_m40 | MISSED |
| full_step@0:iq_low_ua | max | 10 | 7.661 | fs_m40 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.019 | tt_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.1064 | sf_27 | met |
| full_step@0:rise_ns | max |  | 1.306e+04 | sf_85 |  |
| full_step@0:slew_fall | min | 2 | 0.0895 | ss_85 | MISSED |
| full_step@0:slew_rise | min | 2 | 0.08574 | sf_85 | MISSED |
| full_step@1.8:err_high_mv | min | -5 | 0.2105 | fs_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.496 | ff_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.4323 | fs_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.157 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | -0.1172 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 1.251e+04 | ss_85 |  |
| full_step@1.8:iq_high_ua | max | 10 | 10.3 | fs_m40 | MISSED |
| full_step@1.8:iq_low_ua | max | 10 | 7.66 | fs_m40 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.019 | tt_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.1064 | sf_27 | met |
| full_step@1.8:rise_ns | max |  | 1.306e+04 | sf_85 |  |
| full_step@1.8:slew_fall | min | 2 | 0.0895 | ss_85 | MISSED |
| full_step@1.8:slew_rise | min | 2 | 0.08574 | sf_85 | MISSED |
| mid_step@0:err_end_mv | min | -5 | 0.1624 | ss_85 | met |
| mid_step@0:err_end_mv | max | 5 | 0.3106 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.797 | ff_27 | met |
| mid_step@0:err_start_mv | max | 5 | -0.0924 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 9.655 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0.0001 | tt_27 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.1624 | ss_85 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.3106 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.157 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | -0.1172 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 9.655 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0.0001 | tt_27 | met |
| powerup@0:err_end_mv | min | -5 | 0.1624 | ss_85 | met |
| powerup@0:err_end_mv | max | 5 | 0.3106 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 9.655 | fs_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 0.0001 | sf_27 | met |
| rest@0:load_room_min_mv | min |  | 57.02 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.04 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 144.4 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 3.829 | fs_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.2934 | fs_m40 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.2236 | fs_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 1.622 | ff_85 | met |
| small_fall@0:fall_ns | max |  | 8607 | ss_m40 |  |
| small_fall@0:iq_end_ua | max | 10 | 9.241 | fs_m40 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.103 | ff_m40 | met |
| small_fall@0:slew_fall | min | 2 | 0.05577 | ss_m40 | MISSED |
| small_fall@1.8:err_end_mv | min | -5 | 0.2934 | fs_m40 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.2236 | fs_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 1.622 | ff_85 | met |
| small_fall@1.8:fall_ns | max |  | 8607 | ss_m40 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 9.241 | fs_m40 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.097 | ff_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 0.05577 | ss_m40 | MISSED |
| small_rise@0:err_end_mv | min | -5 | -0.5722 | fs_27 | met |
| small_rise@0:err_end_mv | max | 5 | 0.09163 | fs_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.797 | ff_27 | met |
| small_rise@0:err_start_mv | max | 5 | -0.09221 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 8.043 | fs_m40 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.0002 | ss_m40 | met |
| small_rise@0:rise_ns | max |  | 4981 | sf_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.03212 | sf_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.5722 | fs_27 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.09163 | fs_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.158 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | -0.1171 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 8.043 | fs_m40 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0002 | ss_m40 | met |
| small_rise@1.8:rise_ns | max |  | 5105 | sf_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.03134 | sf_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 6.155 | fs_m40 |  |
| small_signal@0:overshoot_065_pct | max |  | 44.75 | fs_m40 |  |
| small_signal@0:overshoot_160_pct | max |  | 40.76 | fs_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.2026 | fs_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 1.57 | ff_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.2164 | fs_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.553 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.2298 | fs_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 1.642 | ff_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.2089 | fs_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.538 | ff_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.1966 | fs_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.465 | ff_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.28 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.4054 | fs_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.255 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.5083 | fs_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.338 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.5061 | fs_m40 | met |
| sweep@0:err_low_s100 | min | -5 | -2.268 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.4523 | fs_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.205 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.4249 | fs_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.28 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.255 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.338 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.268 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.205 | sf_85 | met |
| sweep@0:iq_max_n090 | max | 10 | 10.37 | fs_m40 | MISSED |
| sweep@0:iq_max_n110 | max | 10 | 10.66 | fs_m40 | MISSED |
| sweep@0:iq_max_s078 | max | 10 | 8.875 | fs_m40 | met |
| sweep@0:iq_max_s100 | max | 10 | 10.52 | fs_m40 | MISSED |
| sweep@0:iq_max_s119 | max | 10 | 11.85 | fs_m40 | MISSED |

## shift_gate

Runs that failed:

- tt_m40 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- tt_27 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- tt_85 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ss_m40 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ss_27 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ss_85 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ff_m40 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ff_27 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ff_85 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- sf_m40 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- sf_27 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- sf_85 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- fs_m40 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- fs_27 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- fs_85 full_step@0: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- tt_m40 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- tt_27 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- tt_85 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ss_m40 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ss_27 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ss_85 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ff_m40 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ff_27 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- ff_85 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- sf_m40 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- sf_27 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- sf_85 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- fs_m40 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- fs_27 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- fs_85 full_step@1.8: case failed: tests/cases/topology/full_step.sp did not print rise_ns slew_rise fall_ns slew_fall once each
- fs_85 small_rise@0: case failed: tests/cases/topology/small_rise.sp did not print rise_ns slew_rise once each
- fs_85 small_rise@1.8: case failed: tests/cases/topology/small_rise.sp did not print rise_ns slew_rise once each
- tt_m40 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- tt_27 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- tt_85 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ss_m40 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ss_27 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ss_85 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ff_m40 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ff_27 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ff_85 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- sf_m40 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- sf_27 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- sf_85 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- fs_m40 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- fs_27 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- fs_85 small_fall@0: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- tt_m40 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- tt_27 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- tt_85 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ss_m40 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ss_27 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ss_85 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ff_m40 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ff_27 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- ff_85 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- sf_m40 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- sf_27 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- sf_85 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- fs_m40 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- fs_27 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each
- fs_85 small_fall@1.8: case failed: tests/cases/topology/small_fall.sp did not print fall_ns slew_fall once each

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | -1000 | sf_m40 | MISSED |
| full_step@0:err_high_mv | max | 5 | -852.1 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -200 | sf_m40 | MISSED |
| full_step@0:err_low_mv | max | 5 | 23.22 | fs_85 | MISSED |
| full_step@0:err_start_mv | min | -5 | -199.6 | ss_m40 | MISSED |
| full_step@0:err_start_mv | max | 5 | 22.94 | fs_85 | MISSED |
| full_step@0:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@0:iq_high_ua | max | 10 | 819.7 | ff_85 | MISSED |
| full_step@0:iq_low_ua | max | 10 | 5.428 | fs_85 | met |
| full_step@0:ripple_high_mv | max | 5 | 2.025 | ff_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 117.6 | sf_27 | MISSED |
| full_step@0:rise_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@0:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@0:slew_rise | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:err_high_mv | min | -5 | -1000 | sf_m40 | MISSED |
| full_step@1.8:err_high_mv | max | 5 | -852.1 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -200 | sf_m40 | MISSED |
| full_step@1.8:err_low_mv | max | 5 | 23.22 | fs_85 | MISSED |
| full_step@1.8:err_start_mv | min | -5 | -199.9 | sf_m40 | MISSED |
| full_step@1.8:err_start_mv | max | 5 | 22.71 | fs_85 | MISSED |
| full_step@1.8:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:iq_high_ua | max | 10 | 821.6 | ff_85 | MISSED |
| full_step@1.8:iq_low_ua | max | 10 | 5.428 | fs_85 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 2.027 | ff_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 117.6 | sf_27 | MISSED |
| full_step@1.8:rise_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:slew_rise | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| mid_step@0:err_end_mv | min | -5 | -109 | sf_m40 | MISSED |
| mid_step@0:err_end_mv | max | 5 | -3.395 | sf_27 | met |
| mid_step@0:err_start_mv | min | -5 | -199.6 | ss_m40 | MISSED |
| mid_step@0:err_start_mv | max | 5 | 22.94 | fs_85 | MISSED |
| mid_step@0:iq_end_ua | max | 10 | 831.1 | ff_85 | MISSED |
| mid_step@0:ripple_end_mv | max | 5 | 66.55 | sf_27 | MISSED |
| mid_step@1.8:err_end_mv | min | -5 | -109 | sf_m40 | MISSED |
| mid_step@1.8:err_end_mv | max | 5 | -0.5198 | sf_27 | met |
| mid_step@1.8:err_start_mv | min | -5 | -199.9 | sf_m40 | MISSED |
| mid_step@1.8:err_start_mv | max | 5 | 22.71 | fs_85 | MISSED |
| mid_step@1.8:iq_end_ua | max | 10 | 831.1 | ff_85 | MISSED |
| mid_step@1.8:ripple_end_mv | max | 5 | 66.55 | sf_27 | MISSED |
| powerup@0:err_end_mv | min | -5 | -100.8 | sf_27 | MISSED |
| powerup@0:err_end_mv | max | 5 | -44.86 | sf_m40 | met |
| powerup@0:iq_end_ua | max | 10 | 832.8 | ff_85 | MISSED |
| powerup@0:ripple_end_mv | max | 5 | 64.91 | sf_m40 | MISSED |
| rest@0:load_room_min_mv | min |  | 115.9 | ff_85 |  |
| rest@0:mcn_rest_min_na | min |  | 2.744 | fs_m40 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | -136.2 | ff_m40 | MISSED |
| rest@0:rising_rest_pct | max | 1 | 1.882e+04 | fs_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | -400.1 | sf_m40 | MISSED |
| small_fall@0:err_end_mv | max | 5 | -257.3 | fs_85 | met |
| small_fall@0:err_start_mv | min | -5 | -1000 | sf_m40 | MISSED |
| small_fall@0:err_start_mv | max | 5 | -852.1 | fs_85 | met |
| small_fall@0:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_fall@0:iq_end_ua | max | 10 | 823.2 | ff_85 | MISSED |
| small_fall@0:ripple_end_mv | max | 5 | 2.45 | ff_85 | met |
| small_fall@0:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_fall@1.8:err_end_mv | min | -5 | -400.2 | sf_m40 | MISSED |
| small_fall@1.8:err_end_mv | max | 5 | -257.3 | fs_85 | met |
| small_fall@1.8:err_start_mv | min | -5 | -1000 | sf_m40 | MISSED |
| small_fall@1.8:err_start_mv | max | 5 | -852.3 | fs_85 | met |
| small_fall@1.8:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_fall@1.8:iq_end_ua | max | 10 | 819.1 | ff_85 | MISSED |
| small_fall@1.8:ripple_end_mv | max | 5 | 2.453 | ff_85 | met |
| small_fall@1.8:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_rise@0:err_end_mv | min | -5 | -44.94 | sf_m40 | MISSED |
| small_rise@0:err_end_mv | max | 5 | 29.99 | ss_m40 | MISSED |
| small_rise@0:err_start_mv | min | -5 | -199.6 | ss_m40 | MISSED |
| small_rise@0:err_start_mv | max | 5 | 22.94 | fs_85 | MISSED |
| small_rise@0:iq_end_ua | max | 10 | 9.675 | tt_m40 | met |
| small_rise@0:ripple_end_mv | max | 5 | 127 | ss_m40 | MISSED |
| small_rise@0:rise_ns | max |  | 1828 | sf_85 | FAILED at fs_85 |
| small_rise@0:slew_rise | min | 2 | 0.08753 | sf_85 | MISSED, FAILED at fs_85 |
| small_rise@1.8:err_end_mv | min | -5 | -44.93 | sf_m40 | MISSED |
| small_rise@1.8:err_end_mv | max | 5 | 28.1 | ss_m40 | MISSED |
| small_rise@1.8:err_start_mv | min | -5 | -199.9 | sf_m40 | MISSED |
| small_rise@1.8:err_start_mv | max | 5 | 22.71 | fs_85 | MISSED |
| small_rise@1.8:iq_end_ua | max | 10 | 9.339 | tt_m40 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 127 | ss_m40 | MISSED |
| small_rise@1.8:rise_ns | max |  | 1822 | sf_85 | FAILED at fs_85 |
| small_rise@1.8:slew_rise | min | 2 | 0.08781 | sf_85 | MISSED, FAILED at fs_85 |
| small_signal@0:overshoot_020_pct | max |  | 7.424e+04 | ss_m40 |  |
| small_signal@0:overshoot_065_pct | max |  | 355.9 | ss_85 |  |
| small_signal@0:overshoot_160_pct | max |  | 1.051e+04 | sf_85 |  |
| sweep@0:err_high_n090 | min | -5 | -1021 | ff_m40 | MISSED |
| sweep@0:err_high_n090 | max | 5 | -0.1032 | sf_m40 | met |
| sweep@0:err_high_n110 | min | -5 | -1024 | ff_m40 | MISSED |
| sweep@0:err_high_n110 | max | 5 | 0.1635 | ff_85 | met |
| sweep@0:err_high_s078 | min | -5 | -1021 | tt_m40 | MISSED |
| sweep@0:err_high_s078 | max | 5 | 0.01839 | ff_85 | met |
| sweep@0:err_high_s100 | min | -5 | -1023 | ff_m40 | MISSED |
| sweep@0:err_high_s100 | max | 5 | 0.04637 | ff_85 | met |
| sweep@0:err_high_s119 | min | -5 | -1023 | ff_m40 | MISSED |
| sweep@0:err_high_s119 | max | 5 | 0.06567 | ff_85 | met |
| sweep@0:err_low_n090 | min | -5 | -149.9 | sf_m40 | MISSED |
| sweep@0:err_low_n090 | max | 5 | 16.65 | fs_85 | MISSED |
| sweep@0:err_low_n110 | min | -5 | -149.9 | sf_m40 | MISSED |
| sweep@0:err_low_n110 | max | 5 | 33.38 | fs_85 | MISSED |
| sweep@0:err_low_s078 | min | -5 | -149.9 | sf_m40 | MISSED |
| sweep@0:err_low_s078 | max | 5 | 23.84 | fs_85 | MISSED |
| sweep@0:err_low_s100 | min | -5 | -149.9 | sf_m40 | MISSED |
| sweep@0:err_low_s100 | max | 5 | 24.94 | fs_85 | MISSED |
| sweep@0:err_low_s119 | min | -5 | -149.9 | sf_m40 | MISSED |
| sweep@0:err_low_s119 | max | 5 | 25.61 | fs_85 | MISSED |
| sweep@0:err_max_n090 | max | 5 | 1021 | ff_m40 | MISSED |
| sweep@0:err_max_n110 | max | 5 | 1024 | ff_m40 | MISSED |
| sweep@0:err_max_s078 | max | 5 | 1021 | tt_m40 | MISSED |
| sweep@0:err_max_s100 | max | 5 | 1023 | ff_m40 | MISSED |
| sweep@0:err_max_s119 | max | 5 | 1023 | ff_m40 | MISSED |
| sweep@0:iq_max_n090 | max | 10 | 773.9 | ff_85 | MISSED |
| sweep@0:iq_max_n110 | max | 10 | 774.5 | fs_85 | MISSED |
| sweep@0:iq_max_s078 | max | 10 | 781.1 | fs_85 | MISSED |
| sweep@0:iq_max_s100 | max | 10 | 744.4 | fs_85 | MISSED |
| sweep@0:iq_max_s119 | max | 10 | 711.3 | fs_85 | MISSED |
