* Deliberate faulty copy of whf_srdnu_1 written for tests/test_srdnu_gates.py: the first Q_N inverter (MPNI, MNNI) takes Q instead of CN
.SUBCKT whf_srdnu_1 S_N R_N Q Q_N VDD VSS
*.PININFO S_N:I R_N:I Q:O Q_N:O VDD:B VSS:B
* pre-latch: gate Gk drives its node through two parallel PMOS and two series NMOS
* G1 drives NQ1: R_N on MP1S and MN1S, Q4 on MP1F, Q1 on MN1F
MP1S NQ1 R_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP1F NQ1 Q4 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN1F NQ1 Q1 MID1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN1S MID1 R_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* G2 drives Q1: S_N on MP2S and MN2S, NQ1 on MP2F, NQ2 on MN2F
MP2S Q1 S_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP2F Q1 NQ1 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN2F Q1 NQ2 MID2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN2S MID2 S_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* G3 drives NQ2: R_N on MP3S and MN3S, Q1 on MP3F, Q2 on MN3F
MP3S NQ2 R_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP3F NQ2 Q1 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN3F NQ2 Q2 MID3 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN3S MID3 R_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* G4 drives Q2: S_N on MP4S and MN4S, NQ2 on MP4F, NQ3 on MN4F
MP4S Q2 S_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP4F Q2 NQ2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN4F Q2 NQ3 MID4 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN4S MID4 S_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* G5 drives NQ3: R_N on MP5S and MN5S, Q2 on MP5F, Q3 on MN5F
MP5S NQ3 R_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP5F NQ3 Q2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN5F NQ3 Q3 MID5 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN5S MID5 R_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* G6 drives Q3: S_N on MP6S and MN6S, NQ3 on MP6F, NQ4 on MN6F
MP6S Q3 S_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP6F Q3 NQ3 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN6F Q3 NQ4 MID6 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN6S MID6 S_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* G7 drives NQ4: R_N on MP7S and MN7S, Q3 on MP7F, Q4 on MN7F
MP7S NQ4 R_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP7F NQ4 Q3 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN7F NQ4 Q4 MID7 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN7S MID7 R_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* G8 drives Q4: S_N on MP8S and MN8S, NQ4 on MP8F, NQ1 on MN8F
MP8S Q4 S_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP8F Q4 NQ4 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN8F Q4 NQ1 MID8 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN8S MID8 S_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* C-element on Q1 (outer input) and Q3 (inner input), node CN
MPA PM Q1 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=2
MPB CN Q3 PM VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=2
MNA NM Q1 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=2
MNB CN Q3 NM VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=2
* Schmitt feedback on the stack midpoints, each cut by the inner input
MPF PM CN PF VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPFS PF Q3 VSS VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNF NM CN NF VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNFS NF Q3 VDD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* keeper inverter drives CNB
MPKI CNB CN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNKI CNB CN VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* conditional keeper: each input device has its own CNB-gated device
MPKA KPA Q1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPKWA CN CNB KPA VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPKB KPB Q3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPKWB CN CNB KPB VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNKA KNA Q1 VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MNKWA CN CNB KNA VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MNKB KNB Q3 VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MNKWB CN CNB KNB VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* Q from one inverter on CN
MPQ Q CN VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=2
MNQ Q CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
* Q_N from a chain of two inverters; in this faulty copy the first one takes Q
MPNI QNI Q VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MNNI QNI Q VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPQN Q_N QNI VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=2
MNQN Q_N QNI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
.ENDS
