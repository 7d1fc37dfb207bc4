* arc {{cell}} {{from}} to {{to}} output {{edge}} at {{corner}}, state {{state}}
.include {{models}}
.temp {{temp}}
.option {{options}}
.include {{netlist}}
{{supplies}}
xdut {{ports}} {{cell}}
{{sources}}
cload {{to}} 0 1f
.control
{{nominal}}
{{points}}
.endc
.end
