* pool slow transient
* About 25 s of transient on one core, so that a run can be interrupted while it lasts.
v1 top 0 sin(0 1 1meg)
r1 top mid {{upper}}
c1 mid 0 1n
.control
save mid
tran 1n 5m
let vend = v(mid)[length(v(mid)) - 1]
print vend
.endc
.end
