| total supply current at rest, largest over a DC sweep of the input from 0.15 to 1.65 V | at most 10 | 4.8536 | uA | ss_m40_1v62 | 4.8536 | 4.8536 | met |
| 10 to 90 % of a 0.2 to 1.6 V input step into the load | at least 2 | 2.2772 | V/us | ss_m40_1v62 | 2.2772 | 2.2772 | met |
| 90 to 10 % of a 1.6 to 0.2 V input step into the load | at least 2 | 1.1762 | V/us | ss_m40_1v62 | 1.1762 | 1.1762 | missed |
| from the rising input edge until the output stays within 0.2 % of the 1.4 V step of its final value | at most 2 | 13.04 | us | ss_m40_1v62 | 13.04 | 13.04 | missed (stretch) |
| from the falling input edge until the output stays within 0.2 % of the 1.4 V step of its final value | at most 2 | 11.247 | us | ss_m40_1v62 | 11.247 | 11.247 | missed (stretch) |
| peak current in the block's VSS pin during the rising edge of the full step, over its rest value | at least 10 | 32.975 |  | ss_m40_1v62 | 32.975 | 32.975 | met |
| peak current in the block's VDD pin during the falling edge of the full step, over its rest value | at least 10 | 2.8562 |  | ss_m40_1v62 | 2.8562 | 2.8562 | missed |
| largest magnitude of output minus input at the end of each step, including a step that ends at 0.7 V, so that a detector left on is seen | at most 5 | 74.081 | mV | ss_m40_1v62 | 74.081 | 74.081 | missed |
| largest peak to peak of the output over the last 50 us of each 100 us hold, after full steps to the top of the range, to the bottom and to mid-range | at most 1 | 297.61 | mV | ss_m40_1v62 | 297.61 | 297.61 | missed |
| overshoot of the output past the top of the range after the full rising step | no limit | 214.95 | mV | ss_m40_1v62 | 214.95 | 214.95 | measured (stretch) |
| overshoot of the output below the bottom of the range after the full falling step | no limit | 44.303 | mV | ss_m40_1v62 | 44.303 | 44.303 | measured (stretch) |
| overshoot of the output past 0.7 V after the step from the bottom of the range | no limit | 282.03 | mV | ss_m40_1v62 | 282.03 | 282.03 | measured (stretch) |
| the quiescent row with IBN and IBP scaled to the ends of the bias block's range in the specification file | at most 10 | 5.4465 | uA | ss_m40_1v62 ibscale=1.19 | 4.1033 | 5.4465 | met |
