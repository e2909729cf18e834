[[variable]]
name = "upper_pair_fingers"
kind = "fingers"
devices = ["M1a", "M2a"]
low = 3
high = 2
reason = "Low above high"
