* Test template for tests/unit/test_spice_runner.cpp: inv_1 into a pi load written by spice::networkLines
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
Vdd vdd 0 1.2
Vin a 0 pulse(0 1.2 100p 20p 20p 500p 1n)
X1 y a vdd 0 sg13g2_inv_1
{{network}}
.control
set num_threads=1
tran 0.1p 1n
meas tran tpd trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran tfar trig v(a) val=0.6 rise=1 targ v({{far}}) val=0.6 fall=1
.endc
.end
