# Corner and supplies of the spatial bench's case
[corner.tt]
vdd = 1.8

[supplies]
VPWR = "power"
VGND = "ground"
VPB = "nwell"
VNB = "pwell"
