* MUX2I_X1: written by ixsel from its family topology
.SUBCKT MUX2I_X1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MN_SB SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_SB SB S VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN_D0 n0 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_D0S Y SB n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_D0 p0 D0 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_D0S Y S p0 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN_D1 n1 D1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_D1S Y S n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_D1 p1 D1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_D1S Y SB p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
