cells = ["lpflow_isobufsrc_1"]
corners = ["tt", "ss"]
profile = "kit_mismatch"
