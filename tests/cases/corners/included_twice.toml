include = ["signoff/case.limits.toml", "signoff/case.limits.toml"]
