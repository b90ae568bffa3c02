* leakage operating point of one cell on our netlist copy, one input state
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}
* Below this abstol Newton fails in some states, and ngspice's transient fallback then leaves
* gmin from every node to ground in the answer, which the sources pay for.
.option abstol=1e-15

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

* current that returns through no source, times VDD, bounds the power of any shunt to ground
let shunt_power = v(vdd)*abs(i(vvdd) + i(vvss){{input_currents}})
print shunt_power
.endc
.end
