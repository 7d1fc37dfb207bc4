* threshold shift of {{device}} per volt of delvto at {{corner}}
.include {{models}}
.temp {{temp}}
vgate gate 0 0
vdrain drain 0 {{vdrain}}
vsource source 0 {{vsource}}
{{instance}}
.control
let dv0 = @{{inner}}[delvto]
{{points}}
.endc
.end
