# buffer_50p, schematic against extracted

Written by `tahsize compare buffer_50p tt_27 sf_m40` from tests/cases/topology/full_step.sp. Do not edit.

The schematic is designs/buffer_50p/buffer_50p.spice. The extracted netlist is build/extracted/buffer_50p.spice, which `signoff extract` writes with the cell's parasitics setting. A figure's name is DECK@START:FIGURE, where START is the initial voltage of OUT.

| figure | corner | schematic | extracted | change |
|---|---|---|---|---|
| full_step@0:err_high_mv | tt_27 | 1.039 | 1.02 | -0.0195 |
| full_step@0:err_high_mv | sf_m40 | 0.4537 | 0.4406 | -0.0131 |
| full_step@0:err_low_mv | tt_27 | -1.905 | -1.868 | +0.0372 |
| full_step@0:err_low_mv | sf_m40 | -0.7027 | -0.5591 | +0.144 |
| full_step@0:err_start_mv | tt_27 | -1.751 | -1.407 | +0.344 |
| full_step@0:err_start_mv | sf_m40 | -0.9167 | -1.115 | -0.198 |
| full_step@0:fall_ns | tt_27 | 199.6 | 243.7 | +44.1 |
| full_step@0:fall_ns | sf_m40 | 178.7 | 279.8 | +101 |
| full_step@0:iq_high_ua | tt_27 | 5.947 | 5.939 | -0.00841 |
| full_step@0:iq_high_ua | sf_m40 | 6.173 | 5.898 | -0.275 |
| full_step@0:iq_low_ua | tt_27 | 5.369 | 5.278 | -0.0913 |
| full_step@0:iq_low_ua | sf_m40 | 5.202 | 5.142 | -0.0599 |
| full_step@0:ripple_high_mv | tt_27 | 0.015 | 0.025 | +0.01 |
| full_step@0:ripple_high_mv | sf_m40 | 0.013 | 0.018 | +0.005 |
| full_step@0:ripple_low_mv | tt_27 | 0.0122 | 0.0707 | +0.0585 |
| full_step@0:ripple_low_mv | sf_m40 | 0.0633 | 0.121 | +0.0577 |
| full_step@0:rise_ns | tt_27 | 424.5 | 426.5 | +2.02 |
| full_step@0:rise_ns | sf_m40 | 455.1 | 458.4 | +3.35 |
| full_step@0:slew_fall | tt_27 | 5.611 | 4.596 | -1.02 |
| full_step@0:slew_fall | sf_m40 | 6.269 | 4.003 | -2.27 |
| full_step@0:slew_rise | tt_27 | 2.638 | 2.626 | -0.0125 |
| full_step@0:slew_rise | sf_m40 | 2.461 | 2.443 | -0.018 |
| full_step@1.8:err_high_mv | tt_27 | 1.039 | 1.02 | -0.0195 |
| full_step@1.8:err_high_mv | sf_m40 | 0.4537 | 0.4405 | -0.0132 |
| full_step@1.8:err_low_mv | tt_27 | -1.905 | -1.868 | +0.0372 |
| full_step@1.8:err_low_mv | sf_m40 | -0.7027 | -0.5591 | +0.144 |
| full_step@1.8:err_start_mv | tt_27 | -1.948 | -1.64 | +0.308 |
| full_step@1.8:err_start_mv | sf_m40 | -0.9465 | -1.085 | -0.139 |
| full_step@1.8:fall_ns | tt_27 | 199.6 | 243.7 | +44.1 |
| full_step@1.8:fall_ns | sf_m40 | 178.9 | 279.8 | +101 |
| full_step@1.8:iq_high_ua | tt_27 | 5.933 | 5.939 | +0.00611 |
| full_step@1.8:iq_high_ua | sf_m40 | 5.566 | 5.898 | +0.332 |
| full_step@1.8:iq_low_ua | tt_27 | 5.369 | 5.278 | -0.0913 |
| full_step@1.8:iq_low_ua | sf_m40 | 5.197 | 5.142 | -0.0552 |
| full_step@1.8:ripple_high_mv | tt_27 | 0.015 | 0.025 | +0.01 |
| full_step@1.8:ripple_high_mv | sf_m40 | 0.013 | 0.018 | +0.005 |
| full_step@1.8:ripple_low_mv | tt_27 | 0.0122 | 0.0707 | +0.0585 |
| full_step@1.8:ripple_low_mv | sf_m40 | 0.0632 | 0.121 | +0.0578 |
| full_step@1.8:rise_ns | tt_27 | 424.5 | 426.6 | +2.07 |
| full_step@1.8:rise_ns | sf_m40 | 455.2 | 459 | +3.8 |
| full_step@1.8:slew_fall | tt_27 | 5.611 | 4.596 | -1.02 |
| full_step@1.8:slew_fall | sf_m40 | 6.26 | 4.003 | -2.26 |
| full_step@1.8:slew_rise | tt_27 | 2.638 | 2.625 | -0.0128 |
| full_step@1.8:slew_rise | sf_m40 | 2.461 | 2.44 | -0.0204 |
