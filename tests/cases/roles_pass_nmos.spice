* Inverter through a lone NMOS pass device, and a tie-off device on the ground rail
.subckt nokit_pass_nmos A CLK VGND VNB VPB VPWR Y
X0 near A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 near A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 near CLK far VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y far VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Y far VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_pass_nmos
