* two cells of the kit's form, one header continued on a second line
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
XN0 Y A_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_a21oi_1 Y A1 A2
+ B1 VDD VSS
XN0 Y A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
