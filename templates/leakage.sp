* sorrel leakage {{CELL}}
* Supply currents at the operating point of each input state.
* The default gmin (1e-12 S across every junction) would draw more than
* the leakage itself, so it is lowered here. At that gmin the default 100
* iterations leave some states of mux4_2 and fa_1 to ngspice's transient
* operating point, which settles nowhere near, so more are allowed.
.option noinit reltol=1e-6 abstol=1e-18 gmin=1e-18 itl1=5000
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
xdut {{PORTS}} {{SUBCKT}}
{{LOADS}}

.control
{{LEVELS}}
let k = 0
while k < {{STATES}}
  echo "sorrel $&k point"
{{ALTERS}}
  op
{{CURRENTS}}
  destroy all
  let k = k + 1
end
.endc
.end
