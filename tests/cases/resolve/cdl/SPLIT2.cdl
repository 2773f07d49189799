* SPLIT2: two columns whose diffusions share no net, so both rows break
.SUBCKT SPLIT2 A B D1 S1 D2 S2 D3 S3 D4 S4 VDD VSS
MN_A D1 A S1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_B D2 B S2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_A D3 A S3 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_B D4 B S4 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
