kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
params = {cload = "200p"}

[[corner]]
name = "ff_85"
process = "ff"
vdd = 1.8
temp = 85
params = {cload = "200p"}

[[spec]]
name = "slew_rise"
figure = "step.slew_rise"
min = 3
unit = "V/us"
