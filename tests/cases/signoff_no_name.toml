# A [[corner]] without its name
[[corner]]
lib = ["build/lib/tt/*.lib"]
