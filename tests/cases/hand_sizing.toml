
[design]
name = "buffer_50p"
spec = "specs/buffer_50p.toml"
spec_sha256 = "90322a7aef3cb8f3911db4bf195d360891e94e8ca88873fa262b16f41fcf9c93"
origin = "hand"
load_upper = "level-shifted mirror"
load_lower = "diode mirror"

# UPPER HALF

[[device]]
name = "M1a"
kind = "nfet"
d = "A"
g = "IN"
s = "TA"
w = 2.0
l = 1.0
fingers = 2
units = 2

[[device]]
name = "M2a"
kind = "nfet"
d = "C"
g = "OUT"
s = "TA"
w = 2.0
l = 1.0
fingers = 2
units = 2

[[device]]
name = "M3a"
kind = "pfet"
d = "A"
g = "G"
s = "VDD"
w = 1.0
l = 2.0
fingers = 1
units = 2

[[device]]
name = "M4a"
kind = "pfet"
d = "C"
g = "G"
s = "VDD"
w = 1.0
l = 2.0
fingers = 1
units = 2

[[device]]
name = "M9a"
kind = "nfet"
d = "VDD"
g = "C"
s = "G"
w = 2.0
l = 1.0
fingers = 2
units = 2

[[device]]
name = "M10a"
kind = "nfet"
d = "G"
g = "IBN"
s = "VSS"
w = 1.0
l = 2.0
fingers = 1
units = 1

[[device]]
name = "M5a"
kind = "nfet"
d = "TA"
g = "IBN"
s = "VSS"
w = 1.0
l = 2.0
fingers = 1
units = 4

[[device]]
name = "M6a"
kind = "nfet"
d = "DA"
g = "DA"
s = "VSS"
w = 1.0
l = 1.0
fingers = 1
units = 1

[[device]]
name = "M7a"
kind = "nfet"
d = "TA"
g = "DA"
s = "VSS"
w = 1.0
l = 1.0
fingers = 1
units = 4

[[device]]
name = "M8a"
kind = "pfet"
d = "DA"
g = "A"
s = "VDD"
w = 0.42
l = 1.0
fingers = 1
units = 1

[[device]]
name = "MP"
kind = "pfet"
d = "OUT"
g = "A"
s = "VDD"
w = 5.0
l = 0.5
fingers = 4
units = 2

# LOWER HALF

[[device]]
name = "M1b"
kind = "pfet"
d = "B"
g = "IN"
s = "TB"
w = 4.0
l = 2.0
fingers = 2
units = 2

[[device]]
name = "M2b"
kind = "pfet"
d = "D"
g = "OUT"
s = "TB"
w = 4.0
l = 2.0
fingers = 2
units = 2

[[device]]
name = "M3b"
kind = "nfet"
d = "B"
g = "D"
s = "VSS"
w = 2.0
l = 2.0
fingers = 2
units = 2

[[device]]
name = "M4b"
kind = "nfet"
d = "D"
g = "D"
s = "VSS"
w = 2.0
l = 2.0
fingers = 2
units = 2

[[device]]
name = "M5b"
kind = "pfet"
d = "TB"
g = "IBP"
s = "VDD"
w = 2.0
l = 2.0
fingers = 1
units = 4

[[device]]
name = "M6b"
kind = "pfet"
d = "DB"
g = "DB"
s = "VDD"
w = 1.0
l = 1.0
fingers = 1
units = 1

[[device]]
name = "M7b"
kind = "pfet"
d = "TB"
g = "DB"
s = "VDD"
w = 1.0
l = 1.0
fingers = 1
units = 4

[[device]]
name = "M8b"
kind = "nfet"
d = "DB"
g = "B"
s = "VSS"
w = 0.42
l = 4.0
fingers = 1
units = 1

[[device]]
name = "MN"
kind = "nfet"
d = "OUT"
g = "B"
s = "VSS"
w = 3.0
l = 0.5
fingers = 2
units = 2

# BIAS MIRRORS

[[device]]
name = "MBN"
kind = "nfet"
d = "IBN"
g = "IBN"
s = "VSS"
w = 1.0
l = 2.0
fingers = 1
units = 2

[[device]]
name = "MBP"
kind = "pfet"
d = "IBP"
g = "IBP"
s = "VDD"
w = 2.0
l = 2.0
fingers = 1
units = 2
