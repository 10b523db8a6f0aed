* sorrel driver {{CELL}} {{ARC}}
* One input pulse (or a clock with its data), both output edges, every
* time point written out.
* The step is held to a small share of the input ramp, so that the
* written points follow the output edge closely enough to be compared
* without interpolation.
.option noinit reltol=1e-4 chgtol=1e-17 trtol=0.5
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
{{STIMULUS}}
xdut {{PORTS}} {{SUBCKT}}
{{LOAD}}

.control
tran {{STEP}} {{STOP}} 0 {{LIMIT}}
write out.raw {{VECTORS}}
.endc
.end
