[[variable]]
name = "upper_pair_fingers"
kind = "fingers"
devices = ["M1a", "M99"]
low = 1
high = 4
reason = "M99 is no device of buffer_50p"
