* wr33_a22oi_1: Y = !(A1 & A2 | B1 & B2), drive 1
.SUBCKT wr33_a22oi_1 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 Y B1 n2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 n2 B2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 Y B1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1 Y B2 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP2 p1 A1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3 p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
