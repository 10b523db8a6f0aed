* sorrel hidden power {{CELL}} {{EVENT}}
* Input toggles that leave every output unchanged. Each point holds the
* other inputs in one state and runs both edges of the event at one input
* slew. Every output hangs behind a 0 V source at its own load.
* Options as in arc.sp: chgtol is tightened because the default 1e-14 C
* is 18 fJ at 1.8 V, and Gear integration avoids ringing in macromodels.
.option klu noinit reltol=1e-4 chgtol=1e-17 trtol=0.5 method=gear
.temp {{TEMP}}
{{MODELS}}
.include {{NETLIST}}

{{SOURCES}}
{{INPUTS}}
xdut {{PORTS}} {{SUBCKT}}
{{LOADS}}

.control
* Each vector carries one spare value at its end, because ngspice cannot
* index a vector of one value.
let count = {{COUNT}}
compose starts  values {{STARTS}}
compose rises   values {{RISES}}
compose falls   values {{FALLS}}
compose widths  values {{WIDTHS}}
compose turns   values {{TURNS}}
compose stops   values {{STOPS}}
compose steps   values {{STEPS}}
compose limits  values {{LIMITS}}
{{LEVELS}}
let k = 0
while k < count
  echo "sorrel $&k point"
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
{{ALTERS}}
  tran $&step $&finish 0 $&limit

{{OUTPUTS}}
{{ENERGY}}
  destroy all
  let k = k + 1
end
.endc
.end
