[[variable]]
name = "upper_pair_width"
kind = "width"
devices = ["M1a", "M2a"]
low = 1
high = 4
reason = "Widths stay at the device tables' 4 um"
