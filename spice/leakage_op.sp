* leakage operating point of one cell on our netlist copy, one input state
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}
.option abstol=1e-18

{{netlist}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{input_sources}}
xcell {{ports}} {{cell}}

.control
set num_threads=1
op
let leakage_power = -(v(vdd)*i(vvdd){{input_power}})
print leakage_power
.endc
.end
