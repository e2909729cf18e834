[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.8
temp = -40
