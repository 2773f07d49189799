* PAR2: two columns on a contacted diffusion of Y in both rows
.SUBCKT PAR2 A B Y VDD VSS
MN_A Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_B Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_A Y A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_B Y B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
