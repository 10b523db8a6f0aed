* sorrel pin capacitance {{CELL}} {{PIN}}
* Charge into the pin over each input edge, until the cell has settled.
.option klu noinit reltol=1e-4 chgtol=1e-17 trtol=0.5 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
vin {{PIN}} 0 pulse(0 {{VDD}} {{START}} {{RISE}} {{FALL}} {{WIDTH}} {{PERIOD}})
xdut {{PORTS}} {{SUBCKT}}
{{LOADS}}

.control
tran {{STEP}} {{STOP}} 0 {{LIMIT}}
meas tran charge_rise integ i(vin) from={{START}} to={{TURN}}
meas tran charge_fall integ i(vin) from={{TURN}} to={{STOP}}
echo "sorrel 0 point"
echo "sorrel 0 charge_rise $&charge_rise"
echo "sorrel 0 charge_fall $&charge_fall"
.endc
.end
