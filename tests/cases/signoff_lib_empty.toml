# lib as an empty list
[[corner]]
name = "tt"
lib = []
