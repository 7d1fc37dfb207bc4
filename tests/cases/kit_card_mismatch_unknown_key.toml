# Kit with a misspelt card_mismatch table
pdk = "sky130A"
library = "sky130_fd_sc_hd"
models = "libs.tech/combined/sky130.lib.spice"
cells = ["lpflow_isobufsrc_1"]
enables = ["SLEEP", "SLEEP_B"]

[corner.tt]
liberty = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[supplies]
VPWR = "power"
VGND = "ground"
VPB = "nwell"
VNB = "pwell"

[card_mismatches]
sky130_fd_pr__special_nfet_01v8 = ["vth0"]
