[[variable]]
name = "upper_pair_fingers"
kind = "fingers"
devices = ["M1a", "M2a"]
low = 1
high = 4
reason = "One finger, the least that loads"
