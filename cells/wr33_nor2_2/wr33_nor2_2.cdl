* wr33_nor2_2: Y = !(A | B), drive 2; A is the input nearer the output
.SUBCKT wr33_nor2_2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN0b Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1b Y B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 Y A p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP0b Y A p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1 p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1b p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
