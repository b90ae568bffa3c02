* operating point of one cell on our netlist copy before an arc's edge, with the levels of the nets the stage keeps
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}
* the arc transients' options, because this is the point their runs start from
.option reltol=1e-4 abstol=1e-15 vntol=1e-7 method=gear

{{netlist}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{side_sources}}
vin in 0 {{input_start}}
xcell {{ports}} {{cell}}

.control
set num_threads=1
op
{{levels}}
.endc
.end
