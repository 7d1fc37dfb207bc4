* Inverter whose output net is not a port
.subckt nokit_no_output A VGND VNB VPB VPWR
X0 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends nokit_no_output
