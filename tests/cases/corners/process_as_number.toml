[[corner]]
name = "tt_27"
process = 1
vdd = 1.8
temp = 27
