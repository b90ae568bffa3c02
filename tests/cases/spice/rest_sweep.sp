* Test deck for tests/unit/test_rest_levels.cpp: the kit's cells swept into the state before an edge, read at its end
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp -40
.option reltol=1e-4 abstol=1e-15 vntol=1e-7 method=gear
vdd vdd 0 1.2
* nor3_1 before A falls: B and C low, A swept up to the supply
va a 0 0
x1 y1 a 0 0 vdd 0 sg13g2_nor3_1
* nand2_2 before B rises: A high, B swept down to ground
vb b 0 1.2
x2 y2 vdd b vdd 0 sg13g2_nand2_2
.control
set num_threads=1
dc va 0 1.2 0.05
meas dc nor3_net2 find v(x1.net2) at=1.2
alter vb dc=1.2
dc vb 1.2 0 -0.05
meas dc nand2_net1 find v(x2.net1) at=0
.endc
.end
