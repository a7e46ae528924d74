* palsub capacitance: input pin charge over swing, rising and falling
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
tran {{step}} {{stop}}
{{measurements}}
.endc
.end
