[[variable]]
name = "control_sink_length"
kind = "length"
devices = ["MSN", "MSB"]
choices = [8.0, 12.0, 24.0]
reason = "24 um lies past the device tables' longest of 20 um"
