* Deliberate faulty copy of whf_srdnu_1 written for tests/test_srdnu_gates.py: the file is cut off in the middle of the MN5F line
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
MN5F NQ3 Q3 MID5 VS
