* Id, Cgg and threshold of {{device}} at {{corner}}, {{temp}} C
.include {{models}}
.temp {{temp}}
vgs gate 0 0
vds drain 0 0
vm drain inner 0
{{instance}}
.control
destroy all
save v(gate) i(vm) @{{inner}}[cgg]
dc vgs 0 {{vgs_end}} {{vgs_step}} vds 0 {{vds_end}} {{vds_step}}
let current = {{sign}} i(vm)
let capacitance = @{{inner}}[cgg]
let count = length(current)
echo points = $&count
let k = 0
while k < count
  let value = current[k]
  let cap = capacitance[k]
  echo id_$&k = $&value
  echo cgg_$&k = $&cap
  let k = k + 1
end
{{thresholds}}
.endc
.end
