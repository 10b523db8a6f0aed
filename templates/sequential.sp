* sorrel {{WHAT}} {{CELL}}
* Each probe drives the clock and data inputs with its own piecewise-linear
* waves, set by alter, so one run holds every point of a step.
* The load hangs behind a 0 V source, whose current is the load's charge.
.option klu noinit reltol={{RELTOL}} chgtol=1e-17 trtol=0.5 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
{{INPUTS}}
xdut {{PORTS}} {{SUBCKT}}
vload {{OUTPUT}} load 0
cload load 0 1f

.control
{{PROBES}}
.endc
.end
