[[variable]]
name = "compensation_side"
kind = "side"
capacitors = ["CCA", "CCB"]
low = 2.0
high = 30.0
reason = "The generator's own limits, which load"
