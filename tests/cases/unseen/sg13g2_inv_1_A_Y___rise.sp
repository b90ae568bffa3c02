* Written by extractcalc unseen: the unseen loads of sg13g2_inv_1/A:Y/-/rise as literal elements, in ohms and farads
.subckt load_p00 out
c1 out 0 5e-16
.ends
.subckt load_p01 out
c1 out 0 3e-13
.ends
.subckt load_p02 out
c1 out 0 5e-16
.ends
.subckt load_p03 out
c1 out 0 3e-13
.ends
.subckt load_p04 out
c1 out 0 2.9887484107462177e-13
.ends
.subckt load_p05 out
c1 out 0 1.7423154875756266e-14
.ends
.subckt load_p06 out
c1 out 0 2.0485266305552953e-13
.ends
.subckt load_p07 out
c1 out 0 1.6458015726095194e-13
.ends
.subckt load_p08 out far
c1 out 0 9.230233127704637e-16
r1 out far 7780.843910743257
c2 far 0 2.611335051665165e-13
.ends
.subckt load_p09 out far
c1 out 0 9.213813901250729e-16
r1 out far 4407.0598229032885
c2 far 0 7.0403693120709734e-15
.ends
.subckt load_p10 out far
c1 out 0 1.6069271921122003e-15
r1 out far 690.7866015787461
c2 far 0 4.270839938600658e-14
.ends
.subckt load_p11 out far
c1 out 0 3.698907203226331e-14
r1 out far 9002.264785787413
c2 far 0 3.437969840508662e-14
.ends
.subckt load_p12 out far
c1 out 0 1.1654935837535348e-15
r1 out far 1328.8688098131374
c2 far 0 9.987374788518686e-14
.ends
.subckt load_p13 out far
c1 out 0 5.856364748725383e-15
r1 out far 1136.054534405666
c2 far 0 1.3321277104651554e-13
.ends
.subckt load_p14 out far
c1 out 0 6.263111842436498e-16
r1 out far 350.86247982621785
c2 far 0 9.22355151883145e-15
.ends
.subckt load_p15 out far
c1 out 0 1.848234426849996e-15
r1 out far 124.10930952113983
c2 far 0 5.037724221218675e-14
.ends
.subckt load_p16 out
c1 out 0 1.9138903512561825e-15
.ends
.subckt load_p17 out
c1 out 0 1.641388991927115e-15
.ends
.subckt load_p18 out
c1 out 0 1.1884140967780767e-15
.ends
