cells = ["lpflow_isobufsrc_1"
corners = ["tt"]
