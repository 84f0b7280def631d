* inverter whose PININFO gives Y the direction X
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:X VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
