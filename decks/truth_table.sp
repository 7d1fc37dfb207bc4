* truth table of {{cell}} at {{corner}}
.include {{models}}
.temp {{temp}}
.include {{netlist}}
{{supplies}}
xdut {{ports}} {{cell}}
{{sources}}
.control
{{points}}
.endc
.end
