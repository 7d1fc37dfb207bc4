* Two-finger isolating buffer with the SLEEP fingers at the output
.subckt nokit_isobuf2 A SLEEP VGND VNB VPB VPWR X
X0 X SLEEP mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 mid SLEEP X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VPWR inv_a mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 mid inv_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 inv_a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 inv_a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 VGND SLEEP X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X8 X inv_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 VGND inv_a X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nokit_isobuf2
