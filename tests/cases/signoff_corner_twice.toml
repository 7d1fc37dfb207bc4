# Two [[corner]] tables of tt that both name libraries
[[corner]]
name = "tt"
lib = ["build/lib/tt/*.lib"]

[[corner]]
name = "tt"
lib = ["build/withheld/tt/*.lib"]
