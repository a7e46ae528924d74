* palsub sample: every measurement of K mismatch instances of one cell
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option num_threads=1 seed={{seed}} {{options}}

{{supplies}}
{{sources}}
{{instances}}

.control
set num_threads=1
{{measurements}}
.endc
.end
