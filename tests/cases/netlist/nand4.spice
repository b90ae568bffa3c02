* Written for the kind tests: a four-input NAND, whose pull-down is a four-high NMOS stack.
.subckt nand4 Y A B C D VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 n1 B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 n2 C n3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 n3 D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
