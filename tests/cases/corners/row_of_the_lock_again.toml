include = "signoff/case.limits.toml"

[[spec]]
name = "slew_rise"
figure = "step.slew_rise"
min = 3
