* Isolating buffer X = A&!SLEEP: input inverter and output NOR
.subckt nokit_isobuf A SLEEP VGND VNB VPB VPWR X
X0 X a_74_47 a_265_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR A a_74_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 a_265_297 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VGND A a_74_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 VGND a_74_47 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nokit_isobuf
