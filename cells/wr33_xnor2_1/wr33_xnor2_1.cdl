* wr33_xnor2_1: Y = !(A ^ B), drive 1; q = !(A & B) (nand2, B nearer VSS), Y = !((A | B) & q) (o21ai)
.SUBCKT wr33_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 q A n0 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 n0 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 q A VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1 q B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MN2 n1 A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4 Y q n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP2 Y A p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3 p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP4 Y q VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
