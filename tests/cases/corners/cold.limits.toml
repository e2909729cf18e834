kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
params = {cload = "20p"}

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.8
temp = -40
params = {cload = "20p"}

[[spec]]
name = "slew_rise"
figure = "step.slew_rise"
min = 2
unit = "V/us"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"

[[spec]]
name = "psrr"
figure = "psrr.psrr_10k_db"
stretch = true
unit = "dB"
