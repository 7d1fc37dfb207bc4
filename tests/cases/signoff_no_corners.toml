# Sign-off configuration without any [[corner]]
include = ["signoff/etch_sigma.limits.toml"]
