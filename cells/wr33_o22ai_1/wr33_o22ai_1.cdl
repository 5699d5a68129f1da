* wr33_o22ai_1: Y = !((A1 | A2) & (B1 | B2)), drive 1
.SUBCKT wr33_o22ai_1 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 Y B1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 Y B2 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 n1 A1 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 Y A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1 p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP2 Y B1 p2 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3 p2 B2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
