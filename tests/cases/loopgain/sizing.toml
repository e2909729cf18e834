# A sizing in the form of designs/buffer_50p/sizing.toml with one pair of each kind on OUT

[design]
name = "case"

[[device]]
name = "M1a"
kind = "nfet"
d = "A"
g = "IN"
s = "TA"
w = 4.0
l = 1.0
fingers = 2
units = 2

[[device]]
name = "M2a"
kind = "nfet"
d = "C"
g = "OUT"
s = "TA"
w = 4.0
l = 1.0
fingers = 2
units = 2

[[device]]
name = "M2b"
kind = "pfet"
d = "D"
g = "OUT"
s = "TB"
w = 4.0
l = 1.0
fingers = 3
units = 1

[[device]]
name = "MN"
kind = "nfet"
d = "OUT"
g = "B"
s = "VSS"
w = 4.0
l = 0.5
fingers = 10
units = 1
