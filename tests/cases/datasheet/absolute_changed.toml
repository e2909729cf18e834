# A record whose changed list holds a path of the machine that made the run.
commit = "0123456789abcdef0123456789abcdef01234567"
clean = false
changed = [
  "/tmp/ci.RB1Y/main/benches/step.sp",
  "designs/buffer_50p/sizing.toml",
  "tahsize/datasheet.py",
]

[inputs]
"benches/slewgain.py" = "41221caf8fbf9f4046652be3276a14e56c706d6957b194c9ed686d68cfd3692a"
"benches/slewgain.sp" = "4f6279cc627fd60530fcefc0b14f9541bf46f61c83c652c6509328ee96d064ab"
"designs/buffer_50p/sizing.toml" = "aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa"
