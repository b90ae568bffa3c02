* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=1/fall as literal elements, in ohms and farads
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
c1 out 0 1.5273756702932975e-13
.ends
.subckt load_p05 out
c1 out 0 6.55086834755944e-14
.ends
.subckt load_p06 out
c1 out 0 2.0767993537881273e-15
.ends
.subckt load_p07 out
c1 out 0 2.642491486249507e-15
.ends
.subckt load_p08 out far
c1 out 0 1.180810004372037e-15
r1 out far 4948.838442922282
c2 far 0 2.384968958057697e-13
.ends
.subckt load_p09 out far
c1 out 0 1.888691904304124e-14
r1 out far 347.5627845471228
c2 far 0 7.945714639646797e-14
.ends
.subckt load_p10 out far
c1 out 0 6.231119488354854e-16
r1 out far 9002.689812543264
c2 far 0 1.5717257124089166e-13
.ends
.subckt load_p11 out far
c1 out 0 1.0589290521268256e-15
r1 out far 296.63479344759713
c2 far 0 6.161130301111549e-14
.ends
.subckt load_p12 out far
c1 out 0 5.403855530928459e-16
r1 out far 223.33458855649445
c2 far 0 9.600585365137494e-14
.ends
.subckt load_p13 out far
c1 out 0 1.3799585402806794e-15
r1 out far 8130.444476566711
c2 far 0 9.551103482544795e-15
.ends
.subckt load_p14 out far
c1 out 0 2.402704677934084e-15
r1 out far 197.5859149634424
c2 far 0 7.277008105327373e-14
.ends
.subckt load_p15 out far
c1 out 0 1.3078555750390022e-15
r1 out far 2989.194867055699
c2 far 0 9.435136892041232e-15
.ends
.subckt load_p16 out
c1 out 0 1.8042273989868235e-15
.ends
.subckt load_p17 out
c1 out 0 1.1296259579780749e-15
.ends
.subckt load_p18 out
c1 out 0 8.037359908268164e-16
.ends
