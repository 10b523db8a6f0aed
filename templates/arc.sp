* sorrel timing arc {{CELL}} {{ARC}}
* Both edges of one arc at each (input slew, load) point, in one run.
* The default chgtol (1e-14 C) lets the step control pass over an output
* edge that is short against a slow input ramp, so it is tightened here.
* The load hangs behind a 0 V source, whose current is the load's charge.
* Gear integration is used because the trapezoidal rule rings on a
* macromodel whose couplings of opposite sign cancel to a small state
* capacitance, until the step falls below its floor.
.option klu noinit reltol=1e-4 chgtol=1e-17 trtol=0.5 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
vin {{INPUT}} 0 pulse(0 {{VDD}} 10p 10p 10p 1n 4n)
xdut {{PORTS}} {{SUBCKT}}
vload {{OUTPUT}} load 0
cload load 0 1f

.control
* Each vector carries one spare value at its end, because ngspice cannot
* index a vector of one value.
let count = {{COUNT}}
compose loads   values {{LOADS}}
compose starts  values {{STARTS}}
compose rises   values {{RISES}}
compose falls   values {{FALLS}}
compose widths  values {{WIDTHS}}
compose turns   values {{TURNS}}
compose stops   values {{STOPS}}
compose steps   values {{STEPS}}
compose limits  values {{LIMITS}}
let k = 0
while k < count
  echo "sorrel $&k point"
  let load   = loads[k]
  let start  = starts[k]
  let rise   = rises[k]
  let fall   = falls[k]
  let width  = widths[k]
  let turn   = turns[k]
  let stop   = stops[k]
  let step   = steps[k]
  let limit  = limits[k]
  let period = 2 * stop
  let finish = stop + step
  let quiet  = start / 2
  let back   = turn - width / 2
  let middle = turn - width * 0.3
  let end    = turn - width / 10
  let back2  = stop - width * 0.4
  let middle2 = stop - width * 0.2
  alter @vin[pulse] = [ 0 {{VDD}} $&start $&rise $&fall $&width $&period ]
  alter cload = $&load
  tran $&step $&finish 0 $&limit

  meas tran delay_first  trig v({{INPUT}}) val={{INPUT_RISE}} rise=1 targ v({{OUTPUT}}) val={{FIRST_MIDDLE}} {{FIRST}}=1
  meas tran slew_first   trig v({{OUTPUT}}) val={{FIRST_FROM}} {{FIRST}}=1 targ v({{OUTPUT}}) val={{FIRST_TO}} {{FIRST}}=1
  meas tran rest_first   find v({{OUTPUT}}) at=$&turn
  meas tran delay_second trig v({{INPUT}}) val={{INPUT_FALL}} fall=1 targ v({{OUTPUT}}) val={{SECOND_MIDDLE}} {{SECOND}}=1
  meas tran slew_second  trig v({{OUTPUT}}) val={{SECOND_FROM}} {{SECOND}}=1 targ v({{OUTPUT}}) val={{SECOND_TO}} {{SECOND}}=1
  meas tran rest_second  find v({{OUTPUT}}) at=$&stop

  echo "sorrel $&k delay_first $&delay_first"
  echo "sorrel $&k slew_first $&slew_first"
  echo "sorrel $&k rest_first $&rest_first"
  echo "sorrel $&k delay_second $&delay_second"
  echo "sorrel $&k slew_second $&slew_second"
  echo "sorrel $&k rest_second $&rest_second"
{{ENERGY}}
{{RESTS}}
  destroy all
  let k = k + 1
end
.endc
.end
