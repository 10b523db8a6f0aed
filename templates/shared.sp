* sorrel shared event {{CELL}} {{EVENT}}
* Both input edges of one event at each (input slew, load, other load)
* point, in one run. Each output's load hangs behind its own 0 V source,
* whose current is that load's charge. The options are those of the
* timing arcs, so that the energies of both runs agree.
.option klu noinit reltol=1e-4 chgtol=1e-17 trtol=0.5 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
vin {{INPUT}} 0 pulse(0 {{VDD}} 10p 10p 10p 1n 4n)
xdut {{PORTS}} {{SUBCKT}}
vload_own {{OUTPUT}} load_own 0
cload_own load_own 0 1f
vload_other {{OTHER}} load_other 0
cload_other load_other 0 1f

.control
* Each vector carries one spare value at its end, because ngspice cannot
* index a vector of one value.
let count = {{COUNT}}
compose loads   values {{LOADS}}
compose others  values {{OTHERS}}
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
  let load    = loads[k]
  let other   = others[k]
  let start   = starts[k]
  let rise    = rises[k]
  let fall    = falls[k]
  let width   = widths[k]
  let turn    = turns[k]
  let stop    = stops[k]
  let step    = steps[k]
  let limit   = limits[k]
  let period  = 2 * stop
  let finish  = stop + step
  let quiet   = start / 2
  let back    = turn - width / 2
  let middle  = turn - width * 0.3
  let end     = turn - width / 10
  let back2   = stop - width * 0.4
  let middle2 = stop - width * 0.2
  alter @vin[pulse] = [ 0 {{VDD}} $&start $&rise $&fall $&width $&period ]
  alter cload_own = $&load
  alter cload_other = $&other
  tran $&step $&finish 0 $&limit
{{ENERGY}}
{{RESTS}}
  destroy all
  let k = k + 1
end
.endc
.end
