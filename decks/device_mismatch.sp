* mismatch of {{device}} at {{corner}}, {{count}} instances, seed {{seed}}
.include {{models}}
.option seed={{seed}}
.temp {{temp}}
vgate gate 0 0
vdrain drain 0 {{vdrain}}
vsource source 0 {{vsource}}
{{instances}}
.control
destroy all
dc vgate 0 {{vdd}} {{step}}
{{measures}}
.endc
.end
