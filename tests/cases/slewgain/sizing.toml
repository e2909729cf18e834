# The four on-side copies of designs/buffer_50p/sizing.toml, with M8af drawn as two units.

[[device]]
name = "M8ar"
kind = "pfet"
d = "XR"
g = "GA"
s = "VDD"
w = 4.0
l = 2.0
fingers = 1
units = 1

[[device]]
name = "M8af"
kind = "pfet"
d = "XF"
g = "GC"
s = "VDD"
w = 4.0
l = 2.0
fingers = 1
units = 2

[[device]]
name = "M8br"
kind = "nfet"
d = "XRB"
g = "D"
s = "VSS"
w = 2.0
l = 2.0
fingers = 1
units = 1

[[device]]
name = "M8bf"
kind = "nfet"
d = "XFB"
g = "E"
s = "VSS"
w = 2.0
l = 2.0
fingers = 1
units = 1
