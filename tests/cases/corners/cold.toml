include = "signoff/cold.limits.toml"

[[spec]]
name = "hold_ripple"
figure = "hold.ripple_mv"
max = 1
unit = "mV"
