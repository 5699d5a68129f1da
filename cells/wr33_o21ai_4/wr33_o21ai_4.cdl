* wr33_o21ai_4: Y = !((A1 | A2) & B1), drive 4 (every device as four parallel fingers)
.SUBCKT wr33_o21ai_4 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MNB1_0 Y B1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB1_1 Y B1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB1_2 Y B1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB1_3 Y B1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA1_0 n1 A1 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA1_1 n1 A1 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA1_2 n1 A1 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA1_3 n1 A1 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA2_0 n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA2_1 n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA2_2 n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA2_3 n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MPA1_0 Y A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA1_1 Y A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA1_2 Y A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA1_3 Y A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA2_0 p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA2_1 p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA2_2 p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA2_3 p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB1_0 Y B1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB1_1 Y B1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB1_2 Y B1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB1_3 Y B1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
