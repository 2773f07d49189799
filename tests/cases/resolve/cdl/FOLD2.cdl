* FOLD2: two fingers a row around the drain n1, which has two diffusions and no port or gate
.SUBCKT FOLD2 A VDD VSS
MN n1 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP n1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
