* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A2:Y/A1=1,B1=0/rise as literal elements, in ohms and farads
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
c1 out 0 2.8442656196753066e-14
.ends
.subckt load_p05 out
c1 out 0 6.601470058046598e-14
.ends
.subckt load_p06 out
c1 out 0 1.2121072112239676e-15
.ends
.subckt load_p07 out
c1 out 0 6.370122208188699e-16
.ends
.subckt load_p08 out far
c1 out 0 6.346680009042731e-16
r1 out far 5735.018516867034
c2 far 0 2.2594460005515642e-13
.ends
.subckt load_p09 out far
c1 out 0 4.4978063838669704e-15
r1 out far 306.58737359001645
c2 far 0 9.285198395868809e-14
.ends
.subckt load_p10 out far
c1 out 0 1.0552208621039215e-15
r1 out far 7677.200531080002
c2 far 0 1.6307772015574038e-14
.ends
.subckt load_p11 out far
c1 out 0 1.4415702557276355e-15
r1 out far 774.614975481793
c2 far 0 8.924853468649497e-14
.ends
.subckt load_p12 out far
c1 out 0 7.270945785169606e-15
r1 out far 154.22162677699018
c2 far 0 1.0387001271926372e-14
.ends
.subckt load_p13 out far
c1 out 0 5.0368384118711835e-16
r1 out far 4640.644420959536
c2 far 0 2.3654433203276504e-13
.ends
.subckt load_p14 out far
c1 out 0 6.411560228911481e-16
r1 out far 138.5587597943587
c2 far 0 1.092986182603737e-14
.ends
.subckt load_p15 out far
c1 out 0 3.396686730042046e-15
r1 out far 139.88549872262251
c2 far 0 1.8352654972373337e-13
.ends
.subckt load_p16 out
c1 out 0 1.2536314027219493e-15
.ends
.subckt load_p17 out
c1 out 0 1.1323363595810824e-15
.ends
.subckt load_p18 out
c1 out 0 7.55414869171711e-16
.ends
