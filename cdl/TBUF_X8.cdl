* TBUF_X8: written by ixsel from its family topology
.SUBCKT TBUF_X8 A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MN_ENB ENB EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_ENB ENB EN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_NA PG A VDD VDD sg13_lv_pmos m=1 w=2.240u l=130.00n ng=2
MP_NEN PG EN VDD VDD sg13_lv_pmos m=1 w=2.240u l=130.00n ng=2
MN_RA NG A VSS VSS sg13_lv_nmos m=1 w=1.480u l=130.00n ng=2
MN_RENB NG ENB VSS VSS sg13_lv_nmos m=1 w=1.480u l=130.00n ng=2
MN_NA_1 PG A n0_1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_NEN_1 n0_1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_RA_1 p0_1 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_RENB_1 NG ENB p0_1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN_NA_2 PG A n0_2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_NEN_2 n0_2 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_RA_2 p0_2 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_RENB_2 NG ENB p0_2 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_OUT Y PG VDD VDD sg13_lv_pmos m=1 w=8.960u l=130.00n ng=8
MN_OUT Y NG VSS VSS sg13_lv_nmos m=1 w=5.920u l=130.00n ng=8
.ENDS
