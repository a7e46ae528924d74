* palsub constraint: setup, hold or pulse-width boundaries of the latch, each found by bisection here
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option num_threads=1 seed={{seed}} {{options}}

vsupply supply 0 {{vdd}}
vground ground 0 0
{{sources}}
{{instances}}

.control
set num_threads=1
{{control}}
.endc
.end
