# buffer_50p, schematic against extracted

Written by `tahsize compare buffer_50p tt_27 sf_m40` from tests/cases/topology/full_step.sp. Do not edit.

The schematic is designs/buffer_50p/buffer_50p.spice. The extracted netlist is build/extracted/buffer_50p.spice, which `signoff extract` writes with the cell's parasitics setting. A figure's name is DECK@START:FIGURE, where START is the initial voltage of OUT.

| figure | corner | schematic | extracted | change |
|---|---|---|---|---|
| full_step@0:err_high_mv | tt_27 | 1.039 | 1.02 | -0.0196 |
| full_step@0:err_high_mv | sf_m40 | 0.4537 | 0.4406 | -0.0131 |
| full_step@0:err_low_mv | tt_27 | -1.905 | -1.868 | +0.0375 |
| full_step@0:err_low_mv | sf_m40 | -0.7027 | -0.5587 | +0.144 |
| full_step@0:err_start_mv | tt_27 | -1.751 | -1.402 | +0.349 |
| full_step@0:err_start_mv | sf_m40 | -0.9167 | -1.116 | -0.199 |
| full_step@0:fall_ns | tt_27 | 199.6 | 244 | +44.4 |
| full_step@0:fall_ns | sf_m40 | 178.7 | 280.1 | +101 |
| full_step@0:iq_high_ua | tt_27 | 5.947 | 5.939 | -0.0083 |
| full_step@0:iq_high_ua | sf_m40 | 6.173 | 5.898 | -0.275 |
| full_step@0:iq_low_ua | tt_27 | 5.369 | 5.278 | -0.0914 |
| full_step@0:iq_low_ua | sf_m40 | 5.202 | 5.142 | -0.0599 |
| full_step@0:ripple_high_mv | tt_27 | 0.015 | 0.025 | +0.01 |
| full_step@0:ripple_high_mv | sf_m40 | 0.013 | 0.018 | +0.005 |
| full_step@0:ripple_low_mv | tt_27 | 0.0122 | 0.071 | +0.0588 |
| full_step@0:ripple_low_mv | sf_m40 | 0.0633 | 0.1213 | +0.058 |
| full_step@0:rise_ns | tt_27 | 424.5 | 427.3 | +2.74 |
| full_step@0:rise_ns | sf_m40 | 455.1 | 459.1 | +3.99 |
| full_step@0:slew_fall | tt_27 | 5.611 | 4.59 | -1.02 |
| full_step@0:slew_fall | sf_m40 | 6.269 | 3.999 | -2.27 |
| full_step@0:slew_rise | tt_27 | 2.638 | 2.621 | -0.0169 |
| full_step@0:slew_rise | sf_m40 | 2.461 | 2.44 | -0.0214 |
| full_step@1.8:err_high_mv | tt_27 | 1.039 | 1.02 | -0.0196 |
| full_step@1.8:err_high_mv | sf_m40 | 0.4537 | 0.4405 | -0.0132 |
| full_step@1.8:err_low_mv | tt_27 | -1.905 | -1.868 | +0.0375 |
| full_step@1.8:err_low_mv | sf_m40 | -0.7027 | -0.5587 | +0.144 |
| full_step@1.8:err_start_mv | tt_27 | -1.948 | -1.633 | +0.315 |
| full_step@1.8:err_start_mv | sf_m40 | -0.9465 | -1.085 | -0.139 |
| full_step@1.8:fall_ns | tt_27 | 199.6 | 244 | +44.4 |
| full_step@1.8:fall_ns | sf_m40 | 178.9 | 280.1 | +101 |
| full_step@1.8:iq_high_ua | tt_27 | 5.933 | 5.939 | +0.0063 |
| full_step@1.8:iq_high_ua | sf_m40 | 5.566 | 5.898 | +0.332 |
| full_step@1.8:iq_low_ua | tt_27 | 5.369 | 5.277 | -0.0918 |
| full_step@1.8:iq_low_ua | sf_m40 | 5.197 | 5.142 | -0.0552 |
| full_step@1.8:ripple_high_mv | tt_27 | 0.015 | 0.025 | +0.01 |
| full_step@1.8:ripple_high_mv | sf_m40 | 0.013 | 0.018 | +0.005 |
| full_step@1.8:ripple_low_mv | tt_27 | 0.0122 | 0.0711 | +0.0589 |
| full_step@1.8:ripple_low_mv | sf_m40 | 0.0632 | 0.1213 | +0.0581 |
| full_step@1.8:rise_ns | tt_27 | 424.5 | 427.3 | +2.8 |
| full_step@1.8:rise_ns | sf_m40 | 455.2 | 459.6 | +4.43 |
| full_step@1.8:slew_fall | tt_27 | 5.611 | 4.59 | -1.02 |
| full_step@1.8:slew_fall | sf_m40 | 6.26 | 3.998 | -2.26 |
| full_step@1.8:slew_rise | tt_27 | 2.638 | 2.621 | -0.0173 |
| full_step@1.8:slew_rise | sf_m40 | 2.461 | 2.437 | -0.0237 |
