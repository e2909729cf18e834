# The hold bench on the extracted netlist of buffer_50p at the crossing ss_m40_1v62, from
# make crossings at 4406903 (doc/crossings.md, "Results"). The largest ripple is the limit
# cycle after the full step to the top of the range.
corner = "ss_m40"
vdd = 1.62
ripple_mv = 297.6
# The template carries the wiring allowance, which lumps each net's extracted capacitance to
# ground, so it is held to the extracted figure within the replay's 10 % for the small steps.
tolerance = 0.10
