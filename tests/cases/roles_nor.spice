* Two-input NOR: the NAND's devices with the series network moved to the pull-up
.subckt nokit_nor2 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A inner VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 inner B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nokit_nor2
