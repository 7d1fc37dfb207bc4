* nfet_01v8 width step at L = 0.15 um, second width {{second_width}}
.param wn=0.42
.include {{models}}
vd drain 0 1.8
vg gate 0 1.8
xm drain gate 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.control
destroy all
op
let idrain1 = -i(vd)
print idrain1
alterparam wn={{second_width}}
reset
destroy all
op
let idrain2 = -i(vd)
print idrain2
.endc
.end
