* constraint {{cell}} at {{corner}}: {{what}}
.include {{models}}
.temp {{temp}}
.option {{options}}
.include {{netlist}}
{{supplies}}
xdut {{ports}} {{cell}}
{{sources}}
cload {{output}} 0 {{load}}
.control
{{nominal}}
{{runs}}
.endc
.end
