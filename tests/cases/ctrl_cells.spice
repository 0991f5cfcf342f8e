* Three cells in the kit's port order: output, inputs, supplies
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
+ 
XN0 Y A1 net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
XN0 Y A_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
