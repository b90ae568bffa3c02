* Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/A:Y/B=0,C=0/rise as literal elements, in ohms and farads
.subckt load_p00 out
c1 out 0 5e-16
.ends
.subckt load_p01 out
c1 out 0 3.1216216216216214e-13
.ends
.subckt load_p02 out
c1 out 0 5e-16
.ends
.subckt load_p03 out
c1 out 0 3.1216216216216214e-13
.ends
.subckt load_p04 out
c1 out 0 4.1746292606328225e-15
.ends
.subckt load_p05 out
c1 out 0 1.1276401995649821e-15
.ends
.subckt load_p06 out
c1 out 0 3.048029719251775e-13
.ends
.subckt load_p07 out
c1 out 0 6.816525278248689e-15
.ends
.subckt load_p08 out far
c1 out 0 1.8556944600208014e-15
r1 out far 3609.098247632224
c2 far 0 2.629720509297961e-13
.ends
.subckt load_p09 out far
c1 out 0 4.847224888101449e-14
r1 out far 1012.6481960114461
c2 far 0 9.845195042783884e-14
.ends
.subckt load_p10 out far
c1 out 0 2.7639642319628785e-14
r1 out far 119.79222349981345
c2 far 0 9.051454421239542e-14
.ends
.subckt load_p11 out far
c1 out 0 1.1794047031178113e-15
r1 out far 151.05752193623022
c2 far 0 4.9482514884019855e-14
.ends
.subckt load_p12 out far
c1 out 0 2.2547214427394187e-15
r1 out far 3458.1417989633946
c2 far 0 3.226168425221353e-14
.ends
.subckt load_p13 out far
c1 out 0 3.705578601072725e-15
r1 out far 105.35375115882954
c2 far 0 1.9355747756096686e-14
.ends
.subckt load_p14 out far
c1 out 0 9.859760394294711e-15
r1 out far 210.2339089979272
c2 far 0 4.7812799792250225e-14
.ends
.subckt load_p15 out far
c1 out 0 2.5149664698496713e-15
r1 out far 153.59777206637548
c2 far 0 1.927560591645931e-14
.ends
.subckt load_p16 out
c1 out 0 8.364822179475926e-16
.ends
.subckt load_p17 out
c1 out 0 9.634826165520392e-16
.ends
.subckt load_p18 out
c1 out 0 1.1172671450472451e-15
.ends
.subckt load_p19 out
c1 out 0 5.2027e-16
.ends
.subckt load_p20 out
c1 out 0 8e-16
.ends
.subckt load_p21 out
c1 out 0 5.2027e-16
.ends
.subckt load_p22 out
c1 out 0 5.2027e-16
.ends
.subckt load_p23 out
c1 out 0 5.2027e-16
.ends
.subckt load_p24 out
c1 out 0 5.2027e-16
.ends
