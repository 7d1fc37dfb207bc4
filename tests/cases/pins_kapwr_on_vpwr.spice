* Keep-alive ports, but the pull-up sits on VPWR and KAPWR reaches no device
.subckt nokit_kapwr_on_vpwr A KAPWR VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_kapwr_on_vpwr
