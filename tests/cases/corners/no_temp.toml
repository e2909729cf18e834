[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
