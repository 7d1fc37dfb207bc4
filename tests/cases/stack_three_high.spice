* Three devices in series from the rail to the output
.subckt nokit_nor3 A B SLEEP VGND VNB VPB VPWR X
X0 upper SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 lower A upper VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X B lower VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_nor3
