* random variables of {{device}} at {{corner}}, each stepped alone by -1 and +1 sigma
.include {{models}}
.temp {{temp}}
vgate gate 0 0
vdrain drain 0 {{vdrain}}
vsource source 0 {{vsource}}
{{instance}}
.control
{{nominals}}
{{points}}
.endc
.end
