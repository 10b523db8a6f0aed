* sorrel three-state enable {{CELL}} {{CONTROL}} to {{OUTPUT}}
* Two instances share the control, one enabled to drive its output up and
* one down. Each run goes through the history of a bus that changes hands.
* The instance drives its output to the other rail and is disabled, its
* data inputs move to the arc's side state, and the output is held at the
* other rail through {{HOLD}} ohm until the control enables the driver.
* The enable delay depends on that history, because the charge that the
* output stack's inner nodes keep from the earlier drive only bleeds away
* slowly through the stack.
* Each instance has its own supply sources, whose charge is the energy of
* its own edge, and its load hangs behind a 0 V source, whose current is
* the load's charge.
* Gear integration as in arc.sp, but trtol stays at its default. At 0.5
* the fastest control edge at the smallest load stops with a timestep too
* small in ebufn_2, so the step limit of each point is tightened instead.
.option klu noinit reltol=1e-4 chgtol=1e-17 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
vin {{CONTROL}} 0 pulse({{AFTER}} {{BEFORE}} 10p 10p 10p 1n 4n)
xrise {{PORTS_RISE}} {{SUBCKT}}
xfall {{PORTS_FALL}} {{SUBCKT}}
vload_rise {{OUTPUT_RISE}} load_rise 0
vload_fall {{OUTPUT_FALL}} load_fall 0
cload_rise load_rise 0 1f
cload_fall load_fall 0 1f

* Hold at the other rail, released as the enable edge begins
vgrip grip 0 pwl(0 1 1n 1 2n 0)
bhold_rise {{OUTPUT_RISE}} 0 i=v(grip)*v({{OUTPUT_RISE}})/{{HOLD}}
bhold_fall {{OUTPUT_FALL}} 0 i=v(grip)*(v({{OUTPUT_FALL}})-{{VDD}})/{{HOLD}}

.control
* Each vector carries one spare value at its end, because ngspice cannot
* index a vector of one value.
let count = {{COUNT}}
compose loads    values {{LOADS}}
compose disables values {{DISABLES}}
compose datas    values {{DATAS}}
compose releases values {{RELEASES}}
compose starts   values {{STARTS}}
compose ramps    values {{RAMPS}}
compose stops    values {{STOPS}}
compose backs    values {{BACKS}}
compose middles  values {{MIDDLES}}
compose steps    values {{STEPS}}
compose limits   values {{LIMITS}}
let k = 0
while k < count
  echo "sorrel $&k point"
  let load    = loads[k]
  let disable = disables[k]
  let data    = datas[k]
  let release = releases[k]
  let start   = starts[k]
  let ramp    = ramps[k]
  let stop    = stops[k]
  let back    = backs[k]
  let middle  = middles[k]
  let step    = steps[k]
  let limit   = limits[k]
  let width   = start - disable - ramp
  let period  = 3 * stop
  let finish  = stop + step

  * History
  alter @vin[pulse] = [ {{AFTER}} {{BEFORE}} $&disable $&ramp $&ramp $&width $&period ]
{{DATA_ALTERS}}
  alter @vgrip[pwl] = [ 0 1 $&release 1 $&start 0 ]
  alter cload_rise = $&load
  alter cload_fall = $&load
  tran $&step $&finish 0 $&limit

  * Enable edge
  meas tran delay_rise trig v({{CONTROL}}) val={{CONTROL_MIDDLE}} td=$&start {{CONTROL_EDGE}}=1 targ v({{OUTPUT_RISE}}) val={{RISE_MIDDLE}} td=$&start rise=1
  meas tran slew_rise  trig v({{OUTPUT_RISE}}) val={{RISE_FROM}} td=$&start rise=1 targ v({{OUTPUT_RISE}}) val={{RISE_TO}} td=$&start rise=1
  meas tran begin_rise find v({{OUTPUT_RISE}}) at=$&start
  meas tran rest_rise  find v({{OUTPUT_RISE}}) at=$&stop
  meas tran delay_fall trig v({{CONTROL}}) val={{CONTROL_MIDDLE}} td=$&start {{CONTROL_EDGE}}=1 targ v({{OUTPUT_FALL}}) val={{FALL_MIDDLE}} td=$&start fall=1
  meas tran slew_fall  trig v({{OUTPUT_FALL}}) val={{FALL_FROM}} td=$&start fall=1 targ v({{OUTPUT_FALL}}) val={{FALL_TO}} td=$&start fall=1
  meas tran begin_fall find v({{OUTPUT_FALL}}) at=$&start
  meas tran rest_fall  find v({{OUTPUT_FALL}}) at=$&stop

  echo "sorrel $&k delay_rise $&delay_rise"
  echo "sorrel $&k slew_rise $&slew_rise"
  echo "sorrel $&k begin_rise $&begin_rise"
  echo "sorrel $&k rest_rise $&rest_rise"
  echo "sorrel $&k delay_fall $&delay_fall"
  echo "sorrel $&k slew_fall $&slew_fall"
  echo "sorrel $&k begin_fall $&begin_fall"
  echo "sorrel $&k rest_fall $&rest_fall"
{{ENERGY}}
  destroy all
  let k = k + 1
end
.endc
.end
