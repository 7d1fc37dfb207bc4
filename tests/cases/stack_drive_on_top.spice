* Isolating buffer with the data device at the output and the SLEEP device at the rail
.subckt nokit_isobuf A SLEEP VGND VNB VPB VPWR X
X0 X inv_a mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR A inv_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VGND A inv_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 VGND inv_a X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 X VGND 0.5f
.ends nokit_isobuf
