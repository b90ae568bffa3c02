* A test input for the netlist reader: each subcircuit has one fault.
.subckt bad_param Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n wx=1u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt bad_number Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=74o.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt bad_element Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
R1 Y VDD 1k
.ends
.subckt bad_model Y A VDD VSS
XN0 Y A VSS VSS nokit_nmos w=740.00n l=130.00n
.ends
.subckt no_length Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n
.ends
.subckt no_end Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
