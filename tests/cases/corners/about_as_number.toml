[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
about = 3
