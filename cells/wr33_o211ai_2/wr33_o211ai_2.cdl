* wr33_o211ai_2: Y = !((A1 | A2) & B1 & C1), drive 2
.SUBCKT wr33_o211ai_2 A1 A2 B1 C1 Y VDD VSS
*.PININFO A1:I A2:I B1:I C1:I Y:O VDD:B VSS:B
MN0 Y C1 n2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN0b Y C1 n2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 n2 B1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1b n2 B1 n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 n1 A1 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2b n1 A1 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3b n1 A2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 Y A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP0b Y A1 p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1 p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1b p1 A2 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP2 Y B1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP2b Y B1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3 Y C1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3b Y C1 VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
