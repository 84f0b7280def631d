* Test cell for split gates: column 0 has A on its PMOS and B on its NMOS
.SUBCKT whf_test_split A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
