[[variable]]
name = "sink_length"
kind = "length"
devices = ["M10a", "M10c"]
choices = [8.0, 12.0]
low = 8.0
high = 12.0
reason = "A length takes its choices only, so low and high are refused"
