* palsub leakage: static current from each supply source in each state
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option num_threads=1 {{options}}

{{supplies}}
{{sources}}
{{instances}}

.control
set num_threads=1
{{states}}
.endc
.end
