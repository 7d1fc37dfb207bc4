# lib as a single string rather than a list
[[corner]]
name = "tt"
lib = "build/lib/tt/*.lib"
