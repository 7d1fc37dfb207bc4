* pool no convergence
* The source pushes 1 + V^2 amps into 1 ohm, which no real node voltage balances.
.option itl1=5 itl2=5
b1 0 a i = 1 + v(a)*v(a)
r1 a 0 1
.control
op
let va = v(a)
print va
.endc
.end
