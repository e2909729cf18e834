include = "signoff/case.limits.toml"
