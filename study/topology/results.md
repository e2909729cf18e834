# Topology study results

Written by `tahsize study fold_pair fold_copy_pair fold_gate shift_gate` from the case decks in tests/cases/topology. Do not edit.

A figure's name is DECK@START:FIGURE, where START is the initial voltage of OUT. Each row gives the worst value over the corners that its bound covers.

## fold_pair

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.3867 | ss_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.894 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.5227 | ss_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.871 | sf_85 | met |
| full_step@0:err_start_mv | max | 5 | 1.047 | fs_85 | met |
| full_step@0:fall_ns | max |  | 308.7 | sf_m40 |  |
| full_step@0:iq_high_ua | max | 10 | 7.783 | fs_m40 | met |
| full_step@0:iq_low_ua | max | 10 | 7.058 | fs_27 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.024 | fs_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.0631 | ff_m40 | met |
| full_step@0:rise_ns | max |  | 415.3 | sf_m40 |  |
| full_step@0:slew_fall | min | 2 | 3.629 | sf_m40 | met |
| full_step@0:slew_rise | min | 2 | 2.697 | sf_m40 | met |
| full_step@1.8:err_high_mv | min | -5 | 0.3867 | ss_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.894 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.5227 | ss_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.251 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | 1.09 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 308.6 | sf_m40 |  |
| full_step@1.8:iq_high_ua | max | 10 | 8.417 | fs_m40 | met |
| full_step@1.8:iq_low_ua | max | 10 | 7.078 | fs_27 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.024 | fs_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.0631 | ff_m40 | met |
| full_step@1.8:rise_ns | max |  | 415.3 | sf_m40 |  |
| full_step@1.8:slew_fall | min | 2 | 3.629 | sf_m40 | met |
| full_step@1.8:slew_rise | min | 2 | 2.697 | sf_m40 | met |
| mid_step@0:err_end_mv | min | -5 | 0.1616 | ss_85 | met |
| mid_step@0:err_end_mv | max | 5 | 0.3098 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.871 | sf_85 | met |
| mid_step@0:err_start_mv | max | 5 | 1.047 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 7.72 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0.0001 | sf_m40 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.1616 | ss_85 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.3098 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.251 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | 1.09 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 7.72 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0.0001 | sf_m40 | met |
| powerup@0:err_end_mv | min | -5 | 0.1616 | ss_85 | met |
| powerup@0:err_end_mv | max | 5 | 0.3098 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 7.72 | fs_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| rest@0:load_room_min_mv | min |  | 56.77 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.14 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 144.7 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 2.54 | ff_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.4034 | ss_85 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.4724 | sf_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 2.123 | fs_85 | met |
| small_fall@0:fall_ns | max |  | 190.6 | ff_m40 |  |
| small_fall@0:iq_end_ua | max | 10 | 7.734 | fs_85 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.135 | ff_m40 | met |
| small_fall@0:slew_fall | min | 2 | 2.518 | ff_m40 | met |
| small_fall@1.8:err_end_mv | min | -5 | 0.4034 | ss_85 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.4514 | ss_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 2.074 | fs_85 | met |
| small_fall@1.8:fall_ns | max |  | 190.6 | ff_m40 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 7.734 | fs_85 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.14 | ff_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 2.518 | ff_m40 | met |
| small_rise@0:err_end_mv | min | -5 | -0.7128 | fs_m40 | met |
| small_rise@0:err_end_mv | max | 5 | 0.09041 | fs_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.871 | sf_85 | met |
| small_rise@0:err_start_mv | max | 5 | 1.04 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 7.341 | fs_85 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.061 | ss_m40 | met |
| small_rise@0:rise_ns | max |  | 430.7 | fs_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.3715 | fs_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.7147 | fs_m40 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.09041 | fs_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.251 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | 1.087 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 7.341 | fs_85 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0633 | ss_m40 | met |
| small_rise@1.8:rise_ns | max |  | 425.6 | fs_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.3759 | fs_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 0.8999 | sf_85 |  |
| small_signal@0:overshoot_065_pct | max |  | 17.64 | sf_m40 |  |
| small_signal@0:overshoot_160_pct | max |  | 7.652 | sf_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.4294 | ss_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 2.028 | fs_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.4003 | ss_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.869 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.4687 | sf_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 2.176 | fs_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.4143 | ss_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.943 | fs_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.3761 | ss_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.794 | fs_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.283 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.6443 | ss_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.258 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.6433 | ss_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.342 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.7255 | fs_85 | met |
| sweep@0:err_low_s100 | min | -5 | -2.271 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.6438 | ss_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.207 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.5635 | ss_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.283 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.258 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.342 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.271 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.207 | sf_85 | met |
| sweep@0:iq_max_n090 | max | 10 | 7.542 | fs_m40 | met |
| sweep@0:iq_max_n110 | max | 10 | 8.194 | fs_m40 | met |
| sweep@0:iq_max_s078 | max | 10 | 6.342 | fs_m40 | met |
| sweep@0:iq_max_s100 | max | 10 | 7.869 | fs_m40 | met |
| sweep@0:iq_max_s119 | max | 10 | 9.152 | fs_m40 | met |

## fold_copy_pair

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.3867 | ss_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.894 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.5794 | ss_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.858 | sf_85 | met |
| full_step@0:err_start_mv | max | 5 | 0.9069 | fs_85 | met |
| full_step@0:fall_ns | max |  | 325.5 | sf_m40 |  |
| full_step@0:iq_high_ua | max | 10 | 8.213 | ss_m40 | met |
| full_step@0:iq_low_ua | max | 10 | 7.02 | fs_85 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.025 | fs_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.0433 | ss_m40 | met |
| full_step@0:rise_ns | max |  | 415 | sf_m40 |  |
| full_step@0:slew_fall | min | 2 | 3.441 | sf_m40 | met |
| full_step@0:slew_rise | min | 2 | 2.699 | sf_m40 | met |
| full_step@1.8:err_high_mv | min | -5 | 0.3867 | ss_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.894 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.5794 | ss_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.036 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | 1.106 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 325.5 | sf_m40 |  |
| full_step@1.8:iq_high_ua | max | 10 | 8.195 | fs_27 | met |
| full_step@1.8:iq_low_ua | max | 10 | 7.02 | fs_85 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.025 | fs_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.0433 | ss_m40 | met |
| full_step@1.8:rise_ns | max |  | 414.9 | sf_m40 |  |
| full_step@1.8:slew_fall | min | 2 | 3.441 | sf_m40 | met |
| full_step@1.8:slew_rise | min | 2 | 2.699 | sf_m40 | met |
| mid_step@0:err_end_mv | min | -5 | 0.1616 | ss_85 | met |
| mid_step@0:err_end_mv | max | 5 | 0.3098 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.858 | sf_85 | met |
| mid_step@0:err_start_mv | max | 5 | 0.9069 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 7.782 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0.0001 | sf_m40 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.1616 | ss_85 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.3098 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.036 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | 1.106 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 7.782 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0.0001 | sf_m40 | met |
| powerup@0:err_end_mv | min | -5 | 0.1616 | ss_85 | met |
| powerup@0:err_end_mv | max | 5 | 0.3098 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 7.782 | fs_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| rest@0:load_room_min_mv | min |  | 56.77 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.14 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 144.7 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 2.54 | ff_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.4034 | ss_85 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.4725 | sf_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 2.123 | fs_85 | met |
| small_fall@0:fall_ns | max |  | 190.2 | ff_m40 |  |
| small_fall@0:iq_end_ua | max | 10 | 7.801 | fs_85 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.135 | ff_m40 | met |
| small_fall@0:slew_fall | min | 2 | 2.523 | ff_m40 | met |
| small_fall@1.8:err_end_mv | min | -5 | 0.4034 | ss_85 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.4563 | ss_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 2.078 | fs_85 | met |
| small_fall@1.8:fall_ns | max |  | 190.2 | ff_m40 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 7.801 | fs_85 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.14 | ff_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 2.523 | ff_m40 | met |
| small_rise@0:err_end_mv | min | -5 | -0.6934 | fs_m40 | met |
| small_rise@0:err_end_mv | max | 5 | 0.09041 | fs_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.858 | sf_85 | met |
| small_rise@0:err_start_mv | max | 5 | 0.898 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 7.391 | fs_85 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.0209 | ss_m40 | met |
| small_rise@0:rise_ns | max |  | 429.1 | fs_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.3729 | fs_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.6937 | fs_m40 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.09041 | fs_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.036 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | 1.103 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 7.391 | fs_85 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0236 | ss_m40 | met |
| small_rise@1.8:rise_ns | max |  | 427.6 | fs_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.3742 | fs_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 1.127 | sf_85 |  |
| small_signal@0:overshoot_065_pct | max |  | 16.21 | sf_27 |  |
| small_signal@0:overshoot_160_pct | max |  | 6.385 | sf_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.4294 | ss_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 2.028 | fs_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.4003 | ss_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.869 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.4687 | sf_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 2.176 | fs_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.4143 | ss_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.943 | fs_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.3761 | ss_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.794 | fs_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.283 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.6443 | ss_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.258 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.6433 | ss_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.342 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.7255 | fs_85 | met |
| sweep@0:err_low_s100 | min | -5 | -2.271 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.6438 | ss_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.207 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.5635 | ss_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.283 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.258 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.342 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.271 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.207 | sf_85 | met |
| sweep@0:iq_max_n090 | max | 10 | 7.602 | fs_m40 | met |
| sweep@0:iq_max_n110 | max | 10 | 8.266 | fs_m40 | met |
| sweep@0:iq_max_s078 | max | 10 | 6.394 | fs_m40 | met |
| sweep@0:iq_max_s100 | max | 10 | 7.934 | fs_m40 | met |
| sweep@0:iq_max_s119 | max | 10 | 9.229 | fs_m40 | met |

## fold_gate

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | 0.2107 | fs_m40 | met |
| full_step@0:err_high_mv | max | 5 | 1.496 | ff_85 | met |
| full_step@0:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@0:err_low_mv | max | 5 | -0.4328 | fs_m40 | met |
| full_step@0:err_start_mv | min | -5 | -1.797 | ff_27 | met |
| full_step@0:err_start_mv | max | 5 | -0.06818 | fs_85 | met |
| full_step@0:fall_ns | max |  | 1.244e+04 | ss_85 |  |
| full_step@0:iq_high_ua | max | 10 | 10.43 | fs_m40 | MISSED |
| full_step@0:iq_low_ua | max | 10 | 7.664 | fs_m40 | met |
| full_step@0:ripple_high_mv | max | 5 | 0.019 | ss_85 | met |
| full_step@0:ripple_low_mv | max | 5 | 0.0913 | sf_27 | met |
| full_step@0:rise_ns | max |  | 1.305e+04 | sf_85 |  |
| full_step@0:slew_fall | min | 2 | 0.09001 | ss_85 | MISSED |
| full_step@0:slew_rise | min | 2 | 0.08584 | sf_85 | MISSED |
| full_step@1.8:err_high_mv | min | -5 | 0.2107 | fs_m40 | met |
| full_step@1.8:err_high_mv | max | 5 | 1.496 | ff_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -1.957 | ff_27 | met |
| full_step@1.8:err_low_mv | max | 5 | -0.4328 | fs_m40 | met |
| full_step@1.8:err_start_mv | min | -5 | -2.131 | sf_27 | met |
| full_step@1.8:err_start_mv | max | 5 | -0.09738 | fs_85 | met |
| full_step@1.8:fall_ns | max |  | 1.244e+04 | ss_85 |  |
| full_step@1.8:iq_high_ua | max | 10 | 10.5 | fs_m40 | MISSED |
| full_step@1.8:iq_low_ua | max | 10 | 7.664 | fs_m40 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 0.019 | ss_85 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 0.0913 | sf_27 | met |
| full_step@1.8:rise_ns | max |  | 1.305e+04 | sf_85 |  |
| full_step@1.8:slew_fall | min | 2 | 0.09001 | ss_85 | MISSED |
| full_step@1.8:slew_rise | min | 2 | 0.08584 | sf_85 | MISSED |
| mid_step@0:err_end_mv | min | -5 | 0.1614 | ss_85 | met |
| mid_step@0:err_end_mv | max | 5 | 0.3095 | fs_85 | met |
| mid_step@0:err_start_mv | min | -5 | -1.797 | ff_27 | met |
| mid_step@0:err_start_mv | max | 5 | -0.06818 | fs_85 | met |
| mid_step@0:iq_end_ua | max | 10 | 9.655 | fs_m40 | met |
| mid_step@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| mid_step@1.8:err_end_mv | min | -5 | 0.1614 | ss_85 | met |
| mid_step@1.8:err_end_mv | max | 5 | 0.3095 | fs_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -2.131 | sf_27 | met |
| mid_step@1.8:err_start_mv | max | 5 | -0.09738 | fs_85 | met |
| mid_step@1.8:iq_end_ua | max | 10 | 9.655 | fs_m40 | met |
| mid_step@1.8:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| powerup@0:err_end_mv | min | -5 | 0.1614 | ss_85 | met |
| powerup@0:err_end_mv | max | 5 | 0.3095 | fs_85 | met |
| powerup@0:iq_end_ua | max | 10 | 9.655 | fs_m40 | met |
| powerup@0:ripple_end_mv | max | 5 | 0 | tt_m40 | met |
| rest@0:load_room_min_mv | min |  | 57.01 | fs_85 |  |
| rest@0:mcn_rest_min_na | min |  | 83.04 | fs_85 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | 144.4 | ss_m40 | met |
| rest@0:rising_rest_pct | max | 1 | 3.828 | fs_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | 0.2934 | fs_m40 | met |
| small_fall@0:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@0:err_start_mv | min | -5 | 0.2232 | fs_m40 | met |
| small_fall@0:err_start_mv | max | 5 | 1.618 | ff_85 | met |
| small_fall@0:fall_ns | max |  | 8566 | ss_m40 |  |
| small_fall@0:iq_end_ua | max | 10 | 9.241 | fs_m40 | met |
| small_fall@0:ripple_end_mv | max | 5 | 0.096 | ff_m40 | met |
| small_fall@0:slew_fall | min | 2 | 0.05603 | ss_m40 | MISSED |
| small_fall@1.8:err_end_mv | min | -5 | 0.2934 | fs_m40 | met |
| small_fall@1.8:err_end_mv | max | 5 | 0.7539 | sf_27 | met |
| small_fall@1.8:err_start_mv | min | -5 | 0.2232 | fs_m40 | met |
| small_fall@1.8:err_start_mv | max | 5 | 1.617 | ff_85 | met |
| small_fall@1.8:fall_ns | max |  | 8566 | ss_m40 |  |
| small_fall@1.8:iq_end_ua | max | 10 | 9.241 | fs_m40 | met |
| small_fall@1.8:ripple_end_mv | max | 5 | 0.089 | ff_m40 | met |
| small_fall@1.8:slew_fall | min | 2 | 0.05603 | ss_m40 | MISSED |
| small_rise@0:err_end_mv | min | -5 | -0.5722 | fs_27 | met |
| small_rise@0:err_end_mv | max | 5 | 0.0902 | fs_85 | met |
| small_rise@0:err_start_mv | min | -5 | -1.797 | ff_27 | met |
| small_rise@0:err_start_mv | max | 5 | -0.06798 | fs_85 | met |
| small_rise@0:iq_end_ua | max | 10 | 8.043 | fs_m40 | met |
| small_rise@0:ripple_end_mv | max | 5 | 0.0001 | ss_m40 | met |
| small_rise@0:rise_ns | max |  | 4943 | sf_m40 |  |
| small_rise@0:slew_rise | min | 2 | 0.03237 | sf_m40 | MISSED |
| small_rise@1.8:err_end_mv | min | -5 | -0.5722 | fs_27 | met |
| small_rise@1.8:err_end_mv | max | 5 | 0.0902 | fs_85 | met |
| small_rise@1.8:err_start_mv | min | -5 | -2.131 | sf_27 | met |
| small_rise@1.8:err_start_mv | max | 5 | -0.09731 | fs_85 | met |
| small_rise@1.8:iq_end_ua | max | 10 | 8.043 | fs_m40 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 0.0002 | ss_m40 | met |
| small_rise@1.8:rise_ns | max |  | 5061 | sf_m40 |  |
| small_rise@1.8:slew_rise | min | 2 | 0.03162 | sf_m40 | MISSED |
| small_signal@0:overshoot_020_pct | max |  | 6.001 | fs_m40 |  |
| small_signal@0:overshoot_065_pct | max |  | 44.28 | fs_m40 |  |
| small_signal@0:overshoot_160_pct | max |  | 40.38 | fs_m40 |  |
| sweep@0:err_high_n090 | min | -5 | 0.2026 | fs_m40 | met |
| sweep@0:err_high_n090 | max | 5 | 1.568 | ff_85 | met |
| sweep@0:err_high_n110 | min | -5 | 0.2164 | fs_m40 | met |
| sweep@0:err_high_n110 | max | 5 | 1.552 | fs_85 | met |
| sweep@0:err_high_s078 | min | -5 | 0.2298 | fs_m40 | met |
| sweep@0:err_high_s078 | max | 5 | 1.641 | ff_85 | met |
| sweep@0:err_high_s100 | min | -5 | 0.2089 | fs_m40 | met |
| sweep@0:err_high_s100 | max | 5 | 1.537 | ff_85 | met |
| sweep@0:err_high_s119 | min | -5 | 0.1966 | fs_m40 | met |
| sweep@0:err_high_s119 | max | 5 | 1.464 | ff_85 | met |
| sweep@0:err_low_n090 | min | -5 | -2.283 | sf_85 | met |
| sweep@0:err_low_n090 | max | 5 | -0.4054 | fs_m40 | met |
| sweep@0:err_low_n110 | min | -5 | -2.258 | sf_85 | met |
| sweep@0:err_low_n110 | max | 5 | -0.5083 | fs_m40 | met |
| sweep@0:err_low_s078 | min | -5 | -2.342 | sf_85 | met |
| sweep@0:err_low_s078 | max | 5 | -0.5061 | fs_m40 | met |
| sweep@0:err_low_s100 | min | -5 | -2.271 | sf_85 | met |
| sweep@0:err_low_s100 | max | 5 | -0.4523 | fs_m40 | met |
| sweep@0:err_low_s119 | min | -5 | -2.207 | sf_85 | met |
| sweep@0:err_low_s119 | max | 5 | -0.4249 | fs_m40 | met |
| sweep@0:err_max_n090 | max | 5 | 2.283 | sf_85 | met |
| sweep@0:err_max_n110 | max | 5 | 2.258 | sf_85 | met |
| sweep@0:err_max_s078 | max | 5 | 2.342 | sf_85 | met |
| sweep@0:err_max_s100 | max | 5 | 2.271 | sf_85 | met |
| sweep@0:err_max_s119 | max | 5 | 2.207 | sf_85 | met |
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
- sf_27 small_rise@0: case failed: tests/cases/topology/small_rise.sp did not print rise_ns slew_rise once each
- fs_85 small_rise@0: case failed: tests/cases/topology/small_rise.sp did not print rise_ns slew_rise once each
- sf_27 small_rise@1.8: case failed: tests/cases/topology/small_rise.sp did not print rise_ns slew_rise once each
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
- ss_85 small_signal@0: case failed: tests/cases/topology/small_signal.sp did not print overshoot_160_pct once each

| figure | bound | limit | worst | corner | verdict |
|---|---|---|---|---|---|
| full_step@0:err_high_mv | min | -5 | -1002 | sf_m40 | MISSED |
| full_step@0:err_high_mv | max | 5 | -852.6 | fs_85 | met |
| full_step@0:err_low_mv | min | -5 | -200 | sf_m40 | MISSED |
| full_step@0:err_low_mv | max | 5 | 23.22 | fs_85 | MISSED |
| full_step@0:err_start_mv | min | -5 | -199.6 | ss_m40 | MISSED |
| full_step@0:err_start_mv | max | 5 | 87.98 | sf_27 | MISSED |
| full_step@0:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@0:iq_high_ua | max | 10 | 822.6 | ff_85 | MISSED |
| full_step@0:iq_low_ua | max | 10 | 5.893 | sf_85 | met |
| full_step@0:ripple_high_mv | max | 5 | 3.54 | sf_m40 | met |
| full_step@0:ripple_low_mv | max | 5 | 53.11 | sf_27 | MISSED |
| full_step@0:rise_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@0:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@0:slew_rise | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:err_high_mv | min | -5 | -999.7 | sf_m40 | MISSED |
| full_step@1.8:err_high_mv | max | 5 | -851.7 | fs_85 | met |
| full_step@1.8:err_low_mv | min | -5 | -200 | sf_m40 | MISSED |
| full_step@1.8:err_low_mv | max | 5 | 23.22 | fs_85 | MISSED |
| full_step@1.8:err_start_mv | min | -5 | -199.9 | sf_m40 | MISSED |
| full_step@1.8:err_start_mv | max | 5 | 86.04 | sf_27 | MISSED |
| full_step@1.8:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:iq_high_ua | max | 10 | 822.7 | ff_85 | MISSED |
| full_step@1.8:iq_low_ua | max | 10 | 5.892 | sf_85 | met |
| full_step@1.8:ripple_high_mv | max | 5 | 3.537 | sf_m40 | met |
| full_step@1.8:ripple_low_mv | max | 5 | 53.08 | sf_27 | MISSED |
| full_step@1.8:rise_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| full_step@1.8:slew_rise | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| mid_step@0:err_end_mv | min | -5 | -108.2 | sf_m40 | MISSED |
| mid_step@0:err_end_mv | max | 5 | -4.118 | ss_85 | met |
| mid_step@0:err_start_mv | min | -5 | -199.6 | ss_m40 | MISSED |
| mid_step@0:err_start_mv | max | 5 | 87.98 | sf_27 | MISSED |
| mid_step@0:iq_end_ua | max | 10 | 831.2 | ff_85 | MISSED |
| mid_step@0:ripple_end_mv | max | 5 | 63.29 | sf_27 | MISSED |
| mid_step@1.8:err_end_mv | min | -5 | -108.3 | sf_m40 | MISSED |
| mid_step@1.8:err_end_mv | max | 5 | -3.545 | ss_85 | met |
| mid_step@1.8:err_start_mv | min | -5 | -199.9 | sf_m40 | MISSED |
| mid_step@1.8:err_start_mv | max | 5 | 86.04 | sf_27 | MISSED |
| mid_step@1.8:iq_end_ua | max | 10 | 831.2 | ff_85 | MISSED |
| mid_step@1.8:ripple_end_mv | max | 5 | 63.29 | sf_27 | MISSED |
| powerup@0:err_end_mv | min | -5 | -100.8 | sf_27 | MISSED |
| powerup@0:err_end_mv | max | 5 | -54.11 | sf_m40 | met |
| powerup@0:iq_end_ua | max | 10 | 832.8 | ff_85 | MISSED |
| powerup@0:ripple_end_mv | max | 5 | 68.19 | sf_m40 | MISSED |
| rest@0:load_room_min_mv | min |  | 115.9 | ff_85 |  |
| rest@0:mcn_rest_min_na | min |  | 2.744 | fs_m40 |  |
| rest@0:mcn_vds_min_mv | min | 80.37 | -136.2 | ff_m40 | MISSED |
| rest@0:rising_rest_pct | max | 1 | 1.882e+04 | fs_85 | MISSED |
| small_fall@0:err_end_mv | min | -5 | -400.3 | sf_m40 | MISSED |
| small_fall@0:err_end_mv | max | 5 | -257.4 | fs_85 | met |
| small_fall@0:err_start_mv | min | -5 | -1000 | sf_m40 | MISSED |
| small_fall@0:err_start_mv | max | 5 | -851.3 | fs_85 | met |
| small_fall@0:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_fall@0:iq_end_ua | max | 10 | 815.9 | ff_85 | MISSED |
| small_fall@0:ripple_end_mv | max | 5 | 24.8 | ff_85 | MISSED |
| small_fall@0:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_fall@1.8:err_end_mv | min | -5 | -400.3 | sf_m40 | MISSED |
| small_fall@1.8:err_end_mv | max | 5 | -257.9 | fs_85 | met |
| small_fall@1.8:err_start_mv | min | -5 | -997.8 | sf_m40 | MISSED |
| small_fall@1.8:err_start_mv | max | 5 | -851.8 | fs_85 | met |
| small_fall@1.8:fall_ns | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_fall@1.8:iq_end_ua | max | 10 | 837 | ff_85 | MISSED |
| small_fall@1.8:ripple_end_mv | max | 5 | 24.71 | ff_85 | MISSED |
| small_fall@1.8:slew_fall | | | | | FAILED at tt_m40, tt_27, tt_85, ss_m40, ss_27, ss_85, ff_m40, ff_27, ff_85, sf_m40, sf_27, sf_85, fs_m40, fs_27, fs_85 |
| small_rise@0:err_end_mv | min | -5 | -49.05 | tt_m40 | MISSED |
| small_rise@0:err_end_mv | max | 5 | 55.79 | sf_m40 | MISSED |
| small_rise@0:err_start_mv | min | -5 | -199.6 | ss_m40 | MISSED |
| small_rise@0:err_start_mv | max | 5 | 88.42 | sf_27 | MISSED |
| small_rise@0:iq_end_ua | max | 10 | 9.6 | ss_m40 | met |
| small_rise@0:ripple_end_mv | max | 5 | 114.5 | ss_m40 | MISSED |
| small_rise@0:rise_ns | max |  | 2079 | sf_85 | FAILED at sf_27, fs_85 |
| small_rise@0:slew_rise | min | 2 | 0.07696 | sf_85 | MISSED, FAILED at sf_27, fs_85 |
| small_rise@1.8:err_end_mv | min | -5 | -48.86 | tt_m40 | MISSED |
| small_rise@1.8:err_end_mv | max | 5 | 55.62 | sf_m40 | MISSED |
| small_rise@1.8:err_start_mv | min | -5 | -199.9 | sf_m40 | MISSED |
| small_rise@1.8:err_start_mv | max | 5 | 86.16 | sf_27 | MISSED |
| small_rise@1.8:iq_end_ua | max | 10 | 9.274 | ss_m40 | met |
| small_rise@1.8:ripple_end_mv | max | 5 | 114.5 | ss_m40 | MISSED |
| small_rise@1.8:rise_ns | max |  | 1969 | sf_85 | FAILED at sf_27, fs_85 |
| small_rise@1.8:slew_rise | min | 2 | 0.08126 | sf_85 | MISSED, FAILED at sf_27, fs_85 |
| small_signal@0:overshoot_020_pct | max |  | 1155 | ss_m40 |  |
| small_signal@0:overshoot_065_pct | max |  | 41.61 | sf_m40 |  |
| small_signal@0:overshoot_160_pct | max |  | 8511 | ff_27 | FAILED at ss_85 |
| sweep@0:err_high_n090 | min | -5 | -1021 | ff_m40 | MISSED |
| sweep@0:err_high_n090 | max | 5 | -0.1032 | sf_m40 | met |
| sweep@0:err_high_n110 | min | -5 | -1024 | ff_m40 | MISSED |
| sweep@0:err_high_n110 | max | 5 | 0.1634 | ff_85 | met |
| sweep@0:err_high_s078 | min | -5 | -1021 | tt_m40 | MISSED |
| sweep@0:err_high_s078 | max | 5 | 0.01862 | ff_85 | met |
| sweep@0:err_high_s100 | min | -5 | -1023 | ff_m40 | MISSED |
| sweep@0:err_high_s100 | max | 5 | 0.04628 | ff_85 | met |
| sweep@0:err_high_s119 | min | -5 | -1023 | ff_m40 | MISSED |
| sweep@0:err_high_s119 | max | 5 | 0.06554 | ff_85 | met |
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
