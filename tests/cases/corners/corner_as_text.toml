corner = "tt_27"
