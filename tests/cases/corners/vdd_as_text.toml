[[corner]]
name = "tt_27"
process = "tt"
vdd = "1.8"
temp = 27
params = {cload = "20p"}
