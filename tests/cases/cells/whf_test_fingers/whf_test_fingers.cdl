* Test cell for devices of two fingers: an inverter
.SUBCKT whf_test_fingers A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.6u l=130.00n ng=2
MN Y A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=2
.ENDS
