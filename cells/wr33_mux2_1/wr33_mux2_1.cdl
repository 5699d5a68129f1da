* wr33_mux2_1: X = S ? A1 : A0, drive 1; sn = !S, m = !((A0 & sn) | (A1 & S)) (a22oi), X = !m
.SUBCKT wr33_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sn S VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 sn S VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MN1 m A0 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 n1 sn VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 m A1 n2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4 n2 S VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP1 p1 A0 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP2 p1 sn VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3 m A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP4 m S p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MN5 X m VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP5 X m VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
