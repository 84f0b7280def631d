* inverter whose input port is spelt in lower case
.SUBCKT inv a Y VDD VSS
*.PININFO a:I Y:O VDD:B VSS:B
MN Y a VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP Y a VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
