# Sign-off configuration with an unterminated string
[[corner]]
name = "tt
lib = ["build/lib/tt/*.lib"]
