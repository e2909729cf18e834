[[variable]]
name = "upper_pair_fingers"
kind = "fingers"
devices = ["M1a", "M2a"]
low = 1
high = 4
reason = "Both devices of the upper pair"

[[variable]]
name = "upper_left_fingers"
kind = "fingers"
devices = ["M1a"]
low = 1
high = 4
reason = "M1a again, which the first variable sets already"
