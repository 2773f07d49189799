* DBUF: a double-height buffer, the output pair of two fingers below and its input inverter above
.SUBCKT DBUF A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN_G G A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_G G A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN_OUT Y G VSS VSS sg13_lv_nmos m=1 w=1.480u l=130.00n ng=2
MP_OUT Y G VDD VDD sg13_lv_pmos m=1 w=2.240u l=130.00n ng=2
.ENDS
