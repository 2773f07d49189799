* PAIR_AB: 4 sites where n1 and p1 are shared, 5 where the rows break
.SUBCKT PAIR_AB A B Y VDD VSS
MN_A Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_B n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_A Y A p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_B p1 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
