# Kit whose corner is a string rather than a table
pdk = "sky130A"
library = "sky130_fd_sc_hd"
models = "libs.tech/combined/sky130.lib.spice"

[corner]
tt = "tt_025C_1v80"
