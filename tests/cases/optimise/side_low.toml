[[variable]]
name = "compensation_side"
kind = "side"
capacitors = ["CCA", "CCB"]
low = 1.99
high = 30.0
reason = "A hundredth of a um below the generator's 2 um"
