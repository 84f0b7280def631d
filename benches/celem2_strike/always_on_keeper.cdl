* Previous whf_celem2_1 with the always-on keeper, taken from commit 212f347 of this project
* whf_celem2_1 modified C-element
.SUBCKT whf_celem2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* pull-up stack, A outer, B inner
MPA PM A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPB CN B PM VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* pull-down stack, A outer, B inner
MNA NM A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB CN B NM VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* Schmitt feedback on the stack midpoints, each cut by the inner input
MPF PM CN PF VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPFS PF B VSS VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNF NM CN NF VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNFS NF B VDD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* keeper: inverter to CNB, weak inverter back to CN
MPKI CNB CN VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MNKI CNB CN VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPKW CN CNB VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
MNKW CN CNB VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
* output inverter
MPY Y CN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MNY Y CN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
