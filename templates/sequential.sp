* sorrel {{WHAT}} {{CELL}}
* Each probe drives the clock and data inputs with its own piecewise-linear
* waves, set by alter, so one run holds every point of a step.
.option klu noinit reltol={{RELTOL}} chgtol=1e-17 trtol=0.5 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
{{INPUTS}}
xdut {{PORTS}} {{SUBCKT}}
cload {{OUTPUT}} 0 1f

.control
{{PROBES}}
.endc
.end
