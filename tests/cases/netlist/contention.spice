* A test input for the reduction: a pull-up and a pull-down that do not complement.
.subckt fight Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
