* Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/A:Y/B=1/rise as literal elements, in ohms and farads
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
c1 out 0 6.404908043995214e-16
.ends
.subckt load_p05 out
c1 out 0 1.342999086365062e-15
.ends
.subckt load_p06 out
c1 out 0 9.94679722183132e-16
.ends
.subckt load_p07 out
c1 out 0 5.127224421262729e-14
.ends
.subckt load_p08 out far
c1 out 0 1.1179789950521653e-15
r1 out far 6027.856540194952
c2 far 0 5.257050940104919e-13
.ends
.subckt load_p09 out far
c1 out 0 1.8878036371982116e-14
r1 out far 338.9983781135761
c2 far 0 8.454897861234299e-14
.ends
.subckt load_p10 out far
c1 out 0 1.118297224340868e-14
r1 out far 1062.8499892059574
c2 far 0 1.516390053072256e-14
.ends
.subckt load_p11 out far
c1 out 0 8.445630435541553e-15
r1 out far 125.7988665855236
c2 far 0 6.3797378725616745e-15
.ends
.subckt load_p12 out far
c1 out 0 1.179819484158379e-14
r1 out far 2085.1146701903076
c2 far 0 7.303041321148333e-14
.ends
.subckt load_p13 out far
c1 out 0 1.3678656140955988e-14
r1 out far 641.7243071627059
c2 far 0 9.879475201000636e-14
.ends
.subckt load_p14 out far
c1 out 0 7.92308044851165e-15
r1 out far 4887.690781471084
c2 far 0 4.697575063038649e-14
.ends
.subckt load_p15 out far
c1 out 0 5.608733542582991e-15
r1 out far 340.61050150845927
c2 far 0 2.0149052895943393e-13
.ends
.subckt load_p16 out
c1 out 0 5.040204263124809e-16
.ends
.subckt load_p17 out
c1 out 0 1.290468074690139e-15
.ends
.subckt load_p18 out
c1 out 0 1.3052783010596493e-15
.ends
