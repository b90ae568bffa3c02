* device I-V sweep of one geometry, |Vgs| outer and |Vds| inner, source and bulk tied
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}
.option reltol=1e-6 abstol=1e-15

vsupply s 0 {{source_voltage}}
vgate g s 0
vdrain d s 0
{{device}}

.control
set num_threads=1
dc vdrain 0 {{stop}} {{step}} vgate 0 {{stop}} {{step}}
let id = {{sign}}*i(vdrain)
let total = length(id)
echo "points = $&total"
let k = 0
while k < total
  let value = id[k]
  echo "id_$&k = $&value"
  let k = k + 1
end
.endc
.end
