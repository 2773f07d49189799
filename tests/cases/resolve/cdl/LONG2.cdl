* LONG2: STACK2 with 0.40 µm gates
.SUBCKT LONG2 A B Y VDD VSS
MN_A n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=400.00n ng=1
MN_B Y B n1 VSS sg13_lv_nmos m=1 w=740.00n l=400.00n ng=1
MP_A p1 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=400.00n ng=1
MP_B Y B p1 VDD sg13_lv_pmos m=1 w=1.120u l=400.00n ng=1
.ENDS
