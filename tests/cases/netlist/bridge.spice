* Written for the kind tests: a pull-down with a bridge device between two series paths, which is
* no series chain of parallel groups. The pull-up is a plain NAND's.
.subckt bridge Y A B C VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 Y B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 n2 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN4 n1 C n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
