* DTINV: a double-height three-state inverter of the inverted input AN, its stacked output and EN inverter below and the AN inverter above
.SUBCKT DTINV AN EN Y VDD VSS
*.PININFO AN:I EN:I Y:O VDD:B VSS:B
MN_AI A AN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_AI A AN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN_ENB ENB EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_ENB ENB EN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN_A n0 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_EN Y EN n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_A p0 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP_EN Y ENB p0 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
