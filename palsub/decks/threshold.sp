* palsub threshold: drain current against gate voltage, one device
.lib "{{models}}" {{section}}
.temp {{temp}}
.option num_threads=1

vdrain drain 0 {{vds}}
vgate gate 0 0
xdevice drain gate 0 0 sky130_fd_pr__{{device}} w={{w}} l={{l}}

.control
set num_threads=1
dc vgate 0 {{sweep_end}} {{sweep_step}}
let drain_current = {{polarity}} * i(vdrain)
meas dc threshold when drain_current={{criterion}} cross=1
meas dc current_end max drain_current
.endc
.end
