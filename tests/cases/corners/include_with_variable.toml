include = "signoff/$top.limits.toml"

[vars]
top = "case"
