[[variable]]
name = "upper_pair_fingers"
kind = "fingers"
devices = ["M1a", "M2a"]
low = 0
high = 4
reason = "No finger at the low end"
