# One cell at tt, for the tests that make a stage fail or send a signal
cells = ["lpflow_isobufsrc_1"]
corners = ["tt"]
profile = "kit_mismatch"
device_corners = ["tt"]
