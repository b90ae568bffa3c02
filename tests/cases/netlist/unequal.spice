* Written for the unequal stack tests: two-input NORs whose pull-up levels differ in width, and a
* three-input one whose rail level is twice as wide.
.subckt nor2_unequal Y A B VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2
XP1 Y B n1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt nor2_longer Y A B VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=2.24u l=260.00n ng=2
XP1 Y B n1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt nor3_unequal Y A B C VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2
XP1 n2 B n1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP2 Y C n2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 Y C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
