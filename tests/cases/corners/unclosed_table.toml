[[corner
name = "tt_27"
