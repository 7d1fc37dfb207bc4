* threshold of nokit_fet at W {{wn}} um, instance width {{width}}
.param wn={{wn}}
.include {{cards}}
vd d 0 1.8
x1 d d 0 0 nokit_fet w={{width}} l=0.15
.control
op
let vth = @m.x1.mnokit_fet[vth]
print vth
.endc
.end
