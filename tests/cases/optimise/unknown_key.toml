[[variable]]
name = "upper_pair_fingers"
kind = "fingers"
devices = ["M1a", "M2a"]
low = 1
high = 4
step = 1
reason = "A step is no key of the table"
