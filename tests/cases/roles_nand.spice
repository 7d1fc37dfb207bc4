* Two-input NAND: series pull-down, parallel pull-up
.subckt nokit_nand2 A B VGND VNB VPB VPWR Y
X0 Y A inner VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 inner B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nokit_nand2
