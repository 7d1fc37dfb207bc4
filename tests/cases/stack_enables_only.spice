* Two enable devices in series and a data inverter beside them, so no stack
.subckt nokit_enables A SLEEP VGND VNB VPB VPWR X Y
X0 mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 X sleep_b mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 sleep_b SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 sleep_b SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_enables
