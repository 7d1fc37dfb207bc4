* Input isolation with an inverted enable on top of the data device
.subckt nokit_inputiso A SLEEP_B VGND VNB VPB VPWR X
X0 node sleep VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VGND SLEEP_B sleep VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 X node VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 mid sleep node VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 X node VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 sleep SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 VGND A node VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_inputiso
