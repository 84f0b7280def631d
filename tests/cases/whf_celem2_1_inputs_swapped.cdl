* whf_celem2_1 with A and B swapped in the pull-up stack, for the kit LVS test
.SUBCKT whf_celem2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* pull-up stack, A outer, B inner, two fingers each
MPA PM B VDD VDD sg13_lv_pmos m=1 w=1.6u l=130.00n ng=2
MPB CN A PM VDD sg13_lv_pmos m=1 w=1.6u l=130.00n ng=2
* pull-down stack, A outer, B inner, two fingers each
MNA NM A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=2
MNB CN B NM VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=2
* Schmitt feedback on the stack midpoints, each cut by the inner input
MPF PM CN PF VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPFS PF B VSS VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNF NM CN NF VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNFS NF B VDD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* keeper inverter drives CNB
MPKI CNB CN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNKI CNB CN VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* conditional keeper: each input device has its own CNB-gated device
MPKA KPA A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPKWA CN CNB KPA VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPKB KPB B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPKWB CN CNB KPB VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNKA KNA A VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MNKWA CN CNB KNA VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MNKB KNB B VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MNKWB CN CNB KNB VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* output inverter
MPY Y CN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MNY Y CN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
