* Isolating buffer with the fingers of one device listed apart and two series branches of one kind
.subckt nokit_isobuf_fingers A SLEEP VGND VNB VPB VPWR X
X0 X inv_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND inv_a X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X inv_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 upper SLEEP X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 VPWR inv_a upper VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 inv_a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 inv_a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 X SLEEP lower VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X9 lower inv_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nokit_isobuf_fingers
