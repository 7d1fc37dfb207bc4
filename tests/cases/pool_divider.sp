* pool divider
v1 top 0 1
r1 top mid {{upper}}
.include {{load}}
.control
op
let vmid = v(mid)
{{report}}
.endc
.end
