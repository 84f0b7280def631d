* whf_celem2_1 with A and B swapped in the pull-up stack, for the kit LVS test
.SUBCKT whf_celem2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA PM B VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPB CN A PM VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MNA NM A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB CN B NM VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPF PM CN PF VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPFS PF B VSS VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNF NM CN NF VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNFS NF B VDD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPKI CNB CN VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MNKI CNB CN VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPKW CN CNB VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
MNKW CN CNB VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MPY Y CN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MNY Y CN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
