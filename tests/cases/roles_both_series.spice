* Two series networks, which is neither a NAND nor a NOR
.subckt nokit_both_series A B VGND VNB VPB VPWR Y
X0 Y A lower VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 lower B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A upper VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 upper B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nokit_both_series
