* Isolating buffer cut off in the middle of a device line
.subckt nokit_garbled A SLEEP VGND VNB VPB VPWR X
X0 X a_74_47 a_265_297 VPB
X1 VPWR A a_74_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends nokit_garbled
