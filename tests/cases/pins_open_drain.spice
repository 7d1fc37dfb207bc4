* Open-drain output with no pull-up at all
.subckt nokit_open_drain A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_open_drain
