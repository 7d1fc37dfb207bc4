# Sign-off configuration with libraries at tt and a slow corner left out (no lib)
include = ["signoff/etch_sigma.limits.toml"]

[[corner]]
name = "ss"

[[corner]]
name = "tt"
lib = ["build/lib/tt/*.lib"]
