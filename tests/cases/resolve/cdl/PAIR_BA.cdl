* PAIR_BA: the transistors of PAIR_AB in the other order
.SUBCKT PAIR_BA A B Y VDD VSS
MP_B p1 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_A Y A p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN_B n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_A Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
