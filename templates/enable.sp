* sorrel three-state enable {{CELL}} {{CONTROL}} to {{OUTPUT}}
* Two instances share the control, one enabled to drive its output up and
* one down. The .ic holds each output at the other rail through the
* operating point only, so the output floats until its driver turns on.
* Gear integration as in arc.sp, but trtol stays at its default. At 0.5
* the fastest control edge at the smallest load stops with a timestep too
* small in ebufn_2, so the step limit of each point is tightened instead.
.option noinit reltol=1e-4 chgtol=1e-17 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
vin {{CONTROL}} 0 pulse({{BEFORE}} {{AFTER}} 10p 10p 10p 1n 4n)
xrise {{PORTS_RISE}} {{SUBCKT}}
xfall {{PORTS_FALL}} {{SUBCKT}}
cload_rise {{OUTPUT_RISE}} 0 1f
cload_fall {{OUTPUT_FALL}} 0 1f
.ic v({{OUTPUT_RISE}})=0 v({{OUTPUT_FALL}})={{VDD}}

.control
* Each vector carries one spare value at its end, because ngspice cannot
* index a vector of one value.
let count = {{COUNT}}
compose loads   values {{LOADS}}
compose starts  values {{STARTS}}
compose ramps   values {{RAMPS}}
compose stops   values {{STOPS}}
compose steps   values {{STEPS}}
compose limits  values {{LIMITS}}
let k = 0
while k < count
  echo "sorrel $&k point"
  let load   = loads[k]
  let start  = starts[k]
  let ramp   = ramps[k]
  let stop   = stops[k]
  let step   = steps[k]
  let limit  = limits[k]
  let period = 3 * stop
  let finish = stop + step
  alter @vin[pulse] = [ {{BEFORE}} {{AFTER}} $&start $&ramp $&ramp $&stop $&period ]
  alter cload_rise = $&load
  alter cload_fall = $&load
  tran $&step $&finish 0 $&limit

  meas tran delay_rise trig v({{CONTROL}}) val={{CONTROL_MIDDLE}} {{CONTROL_EDGE}}=1 targ v({{OUTPUT_RISE}}) val={{RISE_MIDDLE}} rise=1
  meas tran slew_rise  trig v({{OUTPUT_RISE}}) val={{RISE_FROM}} rise=1 targ v({{OUTPUT_RISE}}) val={{RISE_TO}} rise=1
  meas tran begin_rise find v({{OUTPUT_RISE}}) at=$&start
  meas tran rest_rise  find v({{OUTPUT_RISE}}) at=$&stop
  meas tran delay_fall trig v({{CONTROL}}) val={{CONTROL_MIDDLE}} {{CONTROL_EDGE}}=1 targ v({{OUTPUT_FALL}}) val={{FALL_MIDDLE}} fall=1
  meas tran slew_fall  trig v({{OUTPUT_FALL}}) val={{FALL_FROM}} fall=1 targ v({{OUTPUT_FALL}}) val={{FALL_TO}} fall=1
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
  destroy all
  let k = k + 1
end
.endc
.end
