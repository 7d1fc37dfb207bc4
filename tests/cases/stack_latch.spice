* Isolation latch with input and feedback stacks on both rails
.subckt nokit_isolatch D SLEEP_B VGND VNB VPB VPWR Q
X0 in_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 fb_n enable_b state VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X2 state enable_b in_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 state enable in_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X4 VGND state_b fb_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X5 Q state VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 enable enable_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X7 enable enable_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 VPWR state_b fb_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 VGND state state_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X10 Q state VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X11 VPWR state state_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X12 in_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 VPWR SLEEP_B enable_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X14 fb_p enable state VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X15 VGND SLEEP_B enable_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_isolatch
