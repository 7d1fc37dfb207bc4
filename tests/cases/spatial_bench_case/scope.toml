cells = ["spatial_case"]
corners = ["tt"]
