* Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/A:Y/B=0,C=0/fall as literal elements, in ohms and farads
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
c1 out 0 1.4889542836081643e-14
.ends
.subckt load_p05 out
c1 out 0 3.639489475287073e-15
.ends
.subckt load_p06 out
c1 out 0 1.0161190640169036e-13
.ends
.subckt load_p07 out
c1 out 0 8.904255761294977e-16
.ends
.subckt load_p08 out far
c1 out 0 7.202367007406007e-16
r1 out far 5989.84856724104
c2 far 0 2.7420020878606296e-13
.ends
.subckt load_p09 out far
c1 out 0 1.5319297685955097e-14
r1 out far 111.72495329201935
c2 far 0 1.5629066005697158e-13
.ends
.subckt load_p10 out far
c1 out 0 1.239712864512914e-14
r1 out far 102.86676916681736
c2 far 0 6.152878062048632e-14
.ends
.subckt load_p11 out far
c1 out 0 6.434185861507096e-16
r1 out far 4976.2373088751665
c2 far 0 1.7821768403772964e-14
.ends
.subckt load_p12 out far
c1 out 0 3.1340856034697567e-14
r1 out far 7791.2803970235245
c2 far 0 1.4159875819632006e-14
.ends
.subckt load_p13 out far
c1 out 0 9.09221235543865e-15
r1 out far 386.6206456955765
c2 far 0 5.43216680515993e-15
.ends
.subckt load_p14 out far
c1 out 0 1.7944969814635757e-14
r1 out far 677.4344689932024
c2 far 0 2.786805506253469e-14
.ends
.subckt load_p15 out far
c1 out 0 8.421330589790265e-15
r1 out far 401.79232928834773
c2 far 0 7.898876094083638e-14
.ends
.subckt load_p16 out
c1 out 0 1.1088823275404902e-15
.ends
.subckt load_p17 out
c1 out 0 1.9644263601076698e-15
.ends
.subckt load_p18 out
c1 out 0 6.031205739747864e-16
.ends
