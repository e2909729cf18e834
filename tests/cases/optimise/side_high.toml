[[variable]]
name = "compensation_side"
kind = "side"
capacitors = ["CCA", "CCB"]
low = 14.0
high = 30.01
reason = "A hundredth of a um above the generator's 30 um"
