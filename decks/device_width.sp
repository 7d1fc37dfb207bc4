* Idsat and threshold of {{model}} at {{count}} widths, {{corner}}
.include {{models}}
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
