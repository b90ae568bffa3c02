* Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/B:Y/A=1/fall as literal elements, in ohms and farads
.subckt load_p00 out
c1 out 0 5e-16
.ends
.subckt load_p01 out
c1 out 0 5.837837837837837e-13
.ends
.subckt load_p02 out
c1 out 0 5e-16
.ends
.subckt load_p03 out
c1 out 0 5.837837837837837e-13
.ends
.subckt load_p04 out
c1 out 0 5.343369884883456e-13
.ends
.subckt load_p05 out
c1 out 0 6.0530629046718245e-15
.ends
.subckt load_p06 out
c1 out 0 7.976613394177356e-14
.ends
.subckt load_p07 out
c1 out 0 2.3787773707078883e-15
.ends
.subckt load_p08 out far
c1 out 0 1.0176231995931582e-15
r1 out far 6863.641288295438
c2 far 0 2.214017178500198e-13
.ends
.subckt load_p09 out far
c1 out 0 5.712749677142822e-14
r1 out far 134.46778167802867
c2 far 0 5.799945699863298e-14
.ends
.subckt load_p10 out far
c1 out 0 3.434114521845014e-14
r1 out far 1893.322778553086
c2 far 0 1.013568263716249e-14
.ends
.subckt load_p11 out far
c1 out 0 1.4041080323646269e-14
r1 out far 493.0681792831133
c2 far 0 2.72362001284149e-13
.ends
.subckt load_p12 out far
c1 out 0 1.455181259888319e-15
r1 out far 3582.747044950265
c2 far 0 1.4016458939891977e-14
.ends
.subckt load_p13 out far
c1 out 0 5.199037967666838e-14
r1 out far 303.9888848153026
c2 far 0 3.0851563282499905e-14
.ends
.subckt load_p14 out far
c1 out 0 4.45016135499352e-15
r1 out far 366.0992770216212
c2 far 0 2.0354501818918455e-13
.ends
.subckt load_p15 out far
c1 out 0 1.2824766229561633e-14
r1 out far 6221.65739925334
c2 far 0 2.4632323032823836e-14
.ends
.subckt load_p16 out
c1 out 0 3.557709571517523e-15
.ends
.subckt load_p17 out
c1 out 0 5.683295177029554e-16
.ends
.subckt load_p18 out
c1 out 0 2.835802133887037e-15
.ends
