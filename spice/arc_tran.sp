* arc transient of one cell on our netlist copy, one point per tran run
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}
.option reltol=1e-4 abstol=1e-15 vntol=1e-7 method=gear

{{netlist}}

.param tdelay=20p tramp=100p c1value=1f rvalue=1 c2value=1f
vdd vdd 0 {{vdd}}
vss vss 0 0
{{side_sources}}
vin in 0 pwl(0 {{input_start}} {tdelay} {{input_start}} {tdelay+tramp} {{input_end}})
xcell {{ports}} {{cell}}
{{load}}

.control
set num_threads=1
{{points}}
.endc
.end
