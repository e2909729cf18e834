include = "signoff/hot.limits.toml"
