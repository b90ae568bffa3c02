* equivalent law of a stack of unequal levels as a B source beside the cell's own devices of that path
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}
.option reltol=1e-6 abstol=1e-15

vsupply s 0 {{source_voltage}}
vgate g s 0
vdrain d s 0
{{device}}

* the law sits on its own copy of the drain node, so its current has its own branch
elaw dlaw s d s 1
{{law}}

.control
set num_threads=1
dc vdrain 0 {{stop}} {{step}} vgate 0 {{stop}} {{step}}
let real = {{sign}}*i(vdrain)
let law = {{sign}}*i(elaw)
let total = length(real)
echo "points = $&total"
let k = 0
while k < total
  let value = real[k]
  echo "real_$&k = $&value"
  let value = law[k]
  echo "law_$&k = $&value"
  let k = k + 1
end
.endc
.end
