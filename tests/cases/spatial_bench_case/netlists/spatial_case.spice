* sky130_fd_sc_hd__spatial_case, an inverter with a two-device pull-down, written for the spatial bench's self-test
.subckt sky130_fd_sc_hd__spatial_case A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
