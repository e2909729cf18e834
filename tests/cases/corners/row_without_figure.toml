[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
min = 50
