* Made-up cell for the held-off rule: nb follows the side input B, p follows the switching input A through a channel
.subckt held_nokit A B VGND VNB VPB VPWR Y
X0 nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 nb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 p B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 Y nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
