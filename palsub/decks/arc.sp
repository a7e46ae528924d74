* palsub arc: delay and output slew of one arc on the slew-load grid, one transient per slew
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option num_threads=1 {{options}}

vsupply supply 0 {{vdd}}
vground ground 0 0
{{sources}}
{{instances}}

.control
set num_threads=1
{{transients}}
.endc
.end
