# Scope whose profile line has a second equals sign
cells = ["lpflow_isobufsrc_1"]
corners = ["tt"]
profile = = "kit_mismatch"
