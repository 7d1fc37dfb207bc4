* Inverter, transmission gate on CLK and output inverter
.subckt nokit_tgate A CLK VGND VNB VPB VPWR Y
X0 near A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 near A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 clk_b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 clk_b CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 near CLK far VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 far clk_b near VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 Y far VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Y far VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nokit_tgate
