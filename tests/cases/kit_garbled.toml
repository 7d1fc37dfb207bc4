# Kit whose corner table header is not closed
pdk = "sky130A"
library = "sky130_fd_sc_hd"
models = "libs.tech/combined/sky130.lib.spice"

[corner.tt
liberty = "tt_025C_1v80"
