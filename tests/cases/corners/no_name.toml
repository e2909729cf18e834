[[corner]]
process = "tt"
vdd = 1.8
temp = 27
