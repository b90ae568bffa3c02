* device C-V at 1 MHz over the terminal voltages, one geometry with given junction areas
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}

vsupply s 0 {{source_voltage}}
vgate g s dc 0 ac 0
vdrain d s dc 0 ac 0
vbulk b s 0
xdevice d g s b {{device}} w={{width}} l={{length}} ng=1 ad={{ad}} as={{ad}} pd={{pd}} ps={{pd}}

.control
set num_threads=1
let omega = 2*pi*1e6
let count = {{count}}

* gate charge with drain at source: Cgg
alter vgate acmag = 1
alter vdrain acmag = 0
alter vdrain dc = 0
let k = 0
while k < count
  let bias = {{sign}}*k*{{step}}
  alter vgate dc = $&bias
  ac lin 1 1meg 1meg
  let value = abs(imag(i(vgate)))/omega
  echo "cgg_$&k = $&value"
  destroy
  let k = k + 1
end

* gate to drain with the drain at full swing: Cgd
alter vdrain dc = {{sign}}*{{vdd}}
let k = 0
while k < count
  let bias = {{sign}}*k*{{step}}
  alter vgate dc = $&bias
  ac lin 1 1meg 1meg
  let value = abs(imag(i(vdrain)))/omega
  echo "cgd_$&k = $&value"
  destroy
  let k = k + 1
end

* drain to bulk with the gate off: Cdb
alter vgate acmag = 0
alter vgate dc = 0
alter vdrain acmag = 1
let k = 0
while k < count
  let bias = {{sign}}*k*{{step}}
  alter vdrain dc = $&bias
  ac lin 1 1meg 1meg
  let value = abs(imag(i(vbulk)))/omega
  echo "cdb_$&k = $&value"
  destroy
  let k = k + 1
end
.endc
.end
