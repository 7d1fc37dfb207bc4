* leakage of {{cell}} at {{corner}}, one operating point per input state
.include {{models}}
.temp {{temp}}
.option {{options}}
.include {{netlist}}
{{supplies}}
xdut {{ports}} {{cell}}
{{sources}}
.control
{{points}}
.endc
.end
