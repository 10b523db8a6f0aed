* sorrel three-state disable {{CELL}} {{CONTROL}} to {{OUTPUT}}
* Two instances share the control, one driving its output up and one down
* until disabled. Each output is pulled toward the other rail through
* {{PULL}} ohm, and the delay ends when it has moved {{MOVE}} V from the
* level it held just before the control edge.
* The energy is taken from a second pair of instances with no pull, whose
* outputs float with their loads once disabled. The pull, not the supply,
* charges a load that it pulls up, and a driver pulled down feeds the
* pull from its supply until it turns off, so the supply charge of a
* pulled instance is not the energy of the disable. Every instance has
* its own supply sources.
* Gear integration as in arc.sp, but trtol stays at its default. At 0.5
* the fastest control edge at the smallest load stops with a timestep too
* small in ebufn_2, so the step limit of each point is tightened instead.
.option klu noinit reltol=1e-4 chgtol=1e-17 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
vin {{CONTROL}} 0 pulse({{BEFORE}} {{AFTER}} 10p 10p 10p 1n 4n)
vpull pull_up 0 {{VDD}}
xrise {{PORTS_RISE}} {{SUBCKT}}
xfall {{PORTS_FALL}} {{SUBCKT}}
cload_rise {{OUTPUT_RISE}} 0 1f
cload_fall {{OUTPUT_FALL}} 0 1f
rpull_rise {{OUTPUT_RISE}} pull_up {{PULL}}
rpull_fall {{OUTPUT_FALL}} 0 {{PULL}}

* Unpulled pair for the energy
xfloat_rise {{PORTS_FLOAT_RISE}} {{SUBCKT}}
xfloat_fall {{PORTS_FLOAT_FALL}} {{SUBCKT}}
cload_float_rise {{OUTPUT_FLOAT_RISE}} 0 1f
cload_float_fall {{OUTPUT_FLOAT_FALL}} 0 1f

.control
* Each vector carries one spare value at its end, because ngspice cannot
* index a vector of one value.
let count = {{COUNT}}
compose loads   values {{LOADS}}
compose starts  values {{STARTS}}
compose ramps   values {{RAMPS}}
compose stops   values {{STOPS}}
compose backs   values {{BACKS}}
compose middles values {{MIDDLES}}
compose steps   values {{STEPS}}
compose limits  values {{LIMITS}}
let k = 0
while k < count
  echo "sorrel $&k point"
  let load   = loads[k]
  let start  = starts[k]
  let ramp   = ramps[k]
  let stop   = stops[k]
  let back   = backs[k]
  let middle = middles[k]
  let step   = steps[k]
  let limit  = limits[k]
  let period = 3 * stop
  let finish = stop + step
  alter @vin[pulse] = [ {{BEFORE}} {{AFTER}} $&start $&ramp $&ramp $&stop $&period ]
  alter cload_rise = $&load
  alter cload_fall = $&load
  alter cload_float_rise = $&load
  alter cload_float_fall = $&load
  tran $&step $&finish 0 $&limit

  meas tran held_rise  find v({{OUTPUT_RISE}}) at=$&start
  meas tran held_fall  find v({{OUTPUT_FALL}}) at=$&start
  meas tran held_float_rise find v({{OUTPUT_FLOAT_RISE}}) at=$&start
  meas tran held_float_fall find v({{OUTPUT_FLOAT_FALL}}) at=$&start
  let level_rise = held_rise + {{MOVE}}
  let level_fall = held_fall - {{MOVE}}
  meas tran delay_rise trig v({{CONTROL}}) val={{CONTROL_MIDDLE}} {{CONTROL_EDGE}}=1 targ v({{OUTPUT_RISE}}) val=$&level_rise rise=1
  meas tran delay_fall trig v({{CONTROL}}) val={{CONTROL_MIDDLE}} {{CONTROL_EDGE}}=1 targ v({{OUTPUT_FALL}}) val=$&level_fall fall=1

  echo "sorrel $&k held_rise $&held_rise"
  echo "sorrel $&k delay_rise $&delay_rise"
  echo "sorrel $&k held_fall $&held_fall"
  echo "sorrel $&k delay_fall $&delay_fall"
  echo "sorrel $&k held_float_rise $&held_float_rise"
  echo "sorrel $&k held_float_fall $&held_float_fall"
{{ENERGY}}
  destroy all
  let k = k + 1
end
.endc
.end
